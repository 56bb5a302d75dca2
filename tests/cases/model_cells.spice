* Cells in the form that the model reads: a short ladder and a small core with the drawn core's net names
.subckt nowel_vi PVIN VSS VREF BP PCAS IOUT FGATE FOLD
XMF FOLD FGATE fb VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL1 fb l1 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL2 l1 l2 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRG l2 VSS sky130_fd_pr__res_generic_po W=0.5 L=50
.ends nowel_vi

.subckt nowel_core PVIN VSS PD CTRL OUT IIN BN NCAS CSOUT FLAG_VALID FLAG
X0 sns CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X1 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=1
X2 xmirror_dbi IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X3 xmirror_dbi IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X4 xmirror_dbi IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X5 xmirror_db13 IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X6 xmirror_db13 IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X7 net_4_2 IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X8 net_4_2 IIN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8
X9 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=8
X10 sns NCAS net_4_2 VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X11 PVIN IIN sns VSS sky130_fd_pr__nfet_03v3_nvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.9
X12 xcomp_d1 sns xcomp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X13 xcomp_d1 sns xcomp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X14 xcomp_d2 OUT xcomp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X15 xcomp_d2 OUT xcomp_tail VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X16 xcomp_d1 xcomp_d1 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X17 xcomp_d1 xcomp_d1 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X18 xcomp_tail BN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X19 xcomp_tail BN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X20 xcomp_tail BN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X21 sns net_9_1 VSS sky130_fd_pr__res_high_po_0p35 l=50
X22 rsw PD OUT PVIN sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2
C0 sns VSS 1.5f
.ends nowel_core
