* Stand-in blocks for the supply budget, each drawing a known current from PVIN

.subckt nowel_pd PVIN VSS PD IBIAS IBI BN BP NCAS PCAS FGATE FOLD IIN CSOUT
Ipd PVIN VSS 0.3u
Rswitch IBIAS IBI 1k
.ends

* The master bias returns to VSS through Rin and never passes PVIN
.subckt nowel_bias PVIN VSS IBI BN BP NCAS PCAS
Ilegs PVIN VSS 1.5u
Rin IBI VSS 100k
Vbn BN VSS 0.7
Vbp BP VSS 0.6
Vncas NCAS VSS 0.8
Vpcas PCAS VSS 0.9
.ends

.subckt nowel_vi PVIN VSS VREF BP PCAS IOUT FGATE FOLD
Ivi PVIN VSS 2u
Riout IOUT VSS 1meg
Rfgate FGATE VSS 1meg
Rfold FOLD VSS 1meg
.ends

* Comparator tail in a child cell, as in the drawn core's schematic
.subckt budget_comp TAIL BN VSS
XMT TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* 11 uA of its own, 40 uA through a slice of pass units into OUT, the tail and the
* sink, and a trip latch at 4 mA that releases at 3.6 mA
.subckt nowel_core PVIN VSS PD CTRL OUT IIN BN NCAS CSOUT FLAG_VALID FLAG
Icore PVIN VSS 11u
Islice PVIN OUT 40u
Rtail PVIN tail 200k
XCOMP tail BN VSS budget_comp
Rsink PVIN CSOUT 200k
XMSK CSOUT BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Bsense sense VSS V = 2 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.02)) * V(PVIN, OUT)
Blatch latch VSS V = time > 0 && (V(sense) > 4 || (V(latch_d) > 0.5 && V(sense) > 3.6)) ? 1 : 0
Rlatch latch latch_d 1k
Clatch latch_d VSS 1p
Bflag FLAG VSS V = V(FLAG_VALID, VSS) > V(PVIN, VSS) / 2 ? V(PVIN, VSS) * V(latch) : 0
.ends

.subckt nowel_pass PVIN CTRL OUT
Bpass PVIN OUT I = 0.002 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.02)) * V(PVIN, OUT)
Cgate PVIN CTRL 130p
* keeps OUT defined while the operating point starts with the pass device off
Rleak PVIN OUT 100meg
.ends
