* NOWEL power-down switches
.subckt nowel_pd PVIN VSS PD IBIAS IBI BN BP NCAS PCAS FGATE FOLD IIN CSOUT

* PDB
XMIP PDB PD PVIN PVIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* master bias opened; the pin then rises to the bias source's rail and carries nothing
XMSIB IBIAS PDB IBI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS gate lines to VSS; L 0.5 keeps their off leakage low at ff_hot
XMCBN BN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCNC NCAS PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCFG FGATE PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCII IIN PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* Fold mirror gate to VSS, not PVIN. It is also the native follower's drain, and
* the follower conducts at 0 V gate, so a clamp to PVIN fed the ladder 0.43 uA at
* ff_hot. With FOLD low and PCAS high both fold cascodes are off.
XMCFO FOLD PD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4

* PMOS bias lines and the comparator's inner output to PVIN
XMCBP BP PDB PVIN PVIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCPC PCAS PDB PVIN PVIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
XMCCS CSOUT PDB PVIN PVIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4
.ends
