* Stand-in cells for the PVIN drop bench
* Pass and sense units carry 20 mA/V of source-gate voltage above 0.45 V, with no
* drain dependence. A resistance R ahead of the pass sources then gives the sense
* unit R x I more drive, so the trip falls from 4 mA to 4 mA / (1 + 0.02 R).

.subckt nowel_pass PVIN CTRL OUT
Bpass PVIN OUT I = 0.02 * 0.01 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.01))
Cgate PVIN CTRL 130p
Rleak PVIN OUT 1g
.ends

.subckt pvin_core_stub PVIN VSS CTRL FLAG_VALID FLAG

* pass current that the sense unit stands for, in mA
Bsense sense VSS V = 20 * 0.01 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.01))

* Trip at 4 mA, release 10 % below, held clear at the operating point
Blatch latch VSS V = time > 0 && (V(sense) > 4 || (V(latch_d) > 0.5 && V(sense) > 3.6)) ? 1 : 0
Rlatch latch latch_d 1k
Clatch latch_d VSS 1p
Bflag FLAG VSS V = V(PVIN, VSS) * V(latch) * (V(FLAG_VALID, VSS) > V(PVIN, VSS) / 2 ? 1 : 0)
.ends
