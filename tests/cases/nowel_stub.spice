* Behavioral stand-in for the nowel macro, set by the stub_* parameters of the deck
.subckt nowel PVIN VSS CTRL OUT VREF IBIAS PD FLAG_VALID FLAG

* Pass device
* A conductance set by CTRL, so the host amplifier regulates OUT and a short at OUT raises the
* current at once. The gate capacitance is about that of the real array, for the host loop.
Bpass PVIN OUT I = 0.002 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.02)) * V(PVIN, OUT)
Cgate PVIN CTRL 130p

* Delivered current in mA
Bsense sense VSS V = 2 * ln(1 + exp(min(max(V(PVIN, CTRL) - 0.45, -1), 2) / 0.02)) * V(PVIN, OUT)

* Trip latch
* It is held clear at the operating point, because the feedback makes it bistable there,
* and in power-down, as the comparator is.
* The trip moves by stub_supply_per_v for each volt of PV_IN away from vdd.
Btrip trip VSS V = {stub_trip_ma} * (1 + {stub_supply_per_v} * (V(PVIN, VSS) - {vdd}))
Blatch latch VSS V = time > 0 && V(PD, VSS) < V(PVIN, VSS) / 2 && (V(sense) > V(trip)
+ || (V(latch_d) > 0.5 && V(sense) > V(trip) * (1 - {stub_release_pct} / 100))) ? 1 : 0
Rlatch latch latch_d 1k
Clatch latch_d VSS 1p

* Gating and polarity (stub_flag 1 normal, -1 inverted, 0 held low)
Braw raw VSS V = (V(FLAG_VALID, VSS) > V(PVIN, VSS) / 2 ? 1 : 0)
+ * ({stub_flag} > 0 ? V(latch) : {stub_flag} < 0 ? 1 - V(latch) : 0) * V(chatter)

* Chatter (stub_chatter 1): within 10 % above the release point FLAG is gated by a 10 MHz
* square wave, so it falls several times on a falling ramp
Bchatter chatter VSS V = {stub_chatter} > 0 && V(sense) < V(trip) * (1 - {stub_release_pct} / 100) * 1.1
+ ? (sin(6.2832e7 * time) > 0 ? 1 : 0) : 1

* FLAG delay
* A matched lossless line delays FLAG by exactly stub_delay_us and halves its level.
Rsend raw send 100
Tdelay send VSS receive VSS Z0=100 TD={stub_delay_us * 1u}
Rreceive receive VSS 100
Bflag FLAG VSS V = 2 * V(PVIN, VSS) * V(receive)

* Supply current, awake and in power-down
Bsupply PVIN VSS I = 1u * (V(PD, VSS) > V(PVIN, VSS) / 2 ? {stub_ipd_ua}
+ : {stub_idd_ua} + {stub_idd_ua_per_ma} * V(sense))

* Stall
* After stub_stall_us this loop has no solution, so the transient stops early.
Bstall stall VSS V = time > {stub_stall_us * 1u} ? (V(stall) > 0.5 ? 0 : 1) : 0

* Bias nets
* Each sits at a value of its own in power-down and another awake, and moves
* between them with a time constant of stub_bias_tau_us, so the start-up bench
* reads a settling time proportional to it.
Bawake awake VSS V = V(PD, VSS) > V(PVIN, VSS) / 2 ? 0 : 1
Bgate gate_src VSS V = 0.011 + V(awake) * 0.639
Bncas ncas_src VSS V = 0.022 + V(awake) * 0.878
Bpcas pcas_src VSS V = V(PVIN, VSS) - 0.033 - V(awake) * 0.667
Bfgate fgate_src VSS V = 0.044 + V(awake) * 0.456
Bfold fold_src VSS V = V(PVIN, VSS) - 0.055 - V(awake) * 0.545
Rbias_gate gate_src iref 1meg
Cbias_gate iref VSS {stub_bias_tau_us * 1p}
Rbias_ncas ncas_src ncas 1meg
Cbias_ncas ncas VSS {stub_bias_tau_us * 1p}
Rbias_pcas pcas_src pcas 1meg
Cbias_pcas pcas VSS {stub_bias_tau_us * 1p}
Rbias_fgate fgate_src fgate 1meg
Cbias_fgate fgate VSS {stub_bias_tau_us * 1p}
Rbias_fold fold_src fold 1meg
Cbias_fold fold VSS {stub_bias_tau_us * 1p}

* SNS resistor switch
* The power-down bench reads the switch current across the SNS resistor, between the core's
* nets SNS and RSW, so the stand-in sends stub_switch_ua through a kit resistor there into OUT.
XCORE PVIN VSS OUT stub_core
.ends

.subckt stub_core PVIN VSS OUT
Iswitch PVIN sns {stub_switch_ua * 1u}
XRS sns rsw VSS sky130_fd_pr__res_high_po_0p35 l=200
Vrsw rsw OUT 0
.ends
