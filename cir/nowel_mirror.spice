* NOWEL reference mirror: 1 uA in, thirteen fingers of 5/13 uA out
.subckt nowel_mirror PVIN VSS IIN NCAS SNS FLAG FLAGB

* input: 13 units W 2 L 8 (about 77 nA each, weak inversion, 16 um2 for matching)
* under W 1 L 0.5 cascodes (small, to keep NCAS coupling low), with the
* diode taken from the cascode drain
XMBI DBI IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=13 mult=13 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCI IIN NCAS DBI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58

* thirteen output fingers of five units each
XMB1 DB1 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1 SNS NCAS DB1 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 DB2 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 SNS NCAS DB2 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB3 DB3 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 SNS NCAS DB3 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 DB4 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 SNS NCAS DB4 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB5 DB5 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 SNS NCAS DB5 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB6 DB6 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 SNS NCAS DB6 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB7 DB7 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 SNS NCAS DB7 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB8 DB8 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 SNS NCAS DB8 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB9 DB9 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC9 SNS NCAS DB9 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB10 DB10 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC10 SNS NCAS DB10 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB11 DB11 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC11 SNS NCAS DB11 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB12 DB12 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC12 SNS NCAS DB12 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB13 DB13 IIN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=8 m=5 mult=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC13 SNS FG13 DB13 VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=5 mult=5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SNS floor. Below the threshold the sense unit cannot carry I_REF, and without
* this native follower SNS falls to VSS, every finger drops into triode, and the
* mirror's 10 pF of gate is kicked as SNS recovers, which moved the trip by 20 %.
* Its gate is the mirror gate, so with the load at zero it holds SNS at 0.44 to
* 0.49 V, which keeps every finger cascode 0.27 V or more above its source. At the
* decision point (SNS = OUT > 1 V) it is 0.4 V or more into cut-off.
XMCL PVIN IIN SNS VSS sky130_fd_pr__nfet_03v3_nvt W=5 L=0.9 ad=1.45 as=1.45 pd=10.58 ps=10.58

* finger 13 cascode gate: NCAS while FLAG is low, VSS while FLAG is high
XMSON FG13 FLAGB NCAS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMSOFF FG13 FLAG VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
