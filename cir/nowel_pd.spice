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

* Wake-up kick lines. KDN falls and then KUP rises just after the clamps let go,
* and their capacitors move BN, NCAS and PCAS most of the way to their operating
* points at once. With BN fed 0.25 uA and PCAS 0.12 uA the lines alone took 5 to
* 6 us to charge. Every edge is fast (L 0.5), so that a power-down pulse of 30 ns
* still resets the kick lines; with L 4 on the entering edges such a pulse left
* half a kick and start-up took 5.2 us at ss_hot. Entering power-down, the kick
* then carries the lines up to 0.27 V past the rails until the clamps take them.
XMIP2 KDN PDB PVIN PVIN sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN2 KDN PDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIP3 KUP KDN PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN3 KUP KDN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Kick capacitors
* PCAS gets the large one, since it has the farthest to fall and the fold
* cascodes take no harm from an undershoot. BN gets a small one, because more
* capacitance on BN slowed the comparator at the trip (release at ss_hot and
* 0.6 V dropout). The NCAS kick is 0.3 pF of the line's 0.5 pF decoupling.
XCKBN BN KUP sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCKNC NCAS KUP sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCKPC PCAS KDN sky130_fd_pr__cap_mim_m3_1 W=17 L=17
.ends
