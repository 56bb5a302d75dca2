* NOWEL comparator: SNS against OUT, FLAG = FLAG_RAW and FLAG_VALID
.subckt nowel_comp PVIN VSS PD SNS OUT BN CSOUT FLAG_VALID FLAG FLAGB RSW

* SNS to OUT resistor: 200 kohm sets the sense node's time constant with the
* node's capacitance, 58 fF of it wiring in the drawn core. It carries nothing
* at the decision point (SNS = OUT), and gives
* 10 mV of input per 1 % of trip, which is also how the comparator offset reaches
* the trip. Opened in power-down by an lvt switch, since a
* plain pfet_01v8 is off with OUT at 1.02 V at ss_cold. L 2 keeps its off leakage
* at ff_hot to a few nA (L 0.5 leaked 0.11 uA from the sense unit into OUT).
XRS SNS RSW VSS sky130_fd_pr__res_high_po_0p35 l=200
XMRS RSW PD OUT PVIN sky130_fd_pr__pfet_01v8_lvt W=1 L=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, 2 uA a side; W 2 L 1 puts about 4 fF of gate on SNS
XMN1 D1 SNS TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 D2 OUT TAIL VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail, four BN units for 4 uA. Below the trip D2 rests on the tail node, and
* this current sets how fast it climbs back. Delay tables, 10 mV step: 20 ns
* through the comparator at tt, 22 ns at ss_hot (lag budget 70 ns at ss_hot).
* Three units would save 1 uA but gave 11.31 % of release at ss_hot and 0.6 V
* dropout against 11.20 %, read at a 0.5 ns step.
XMT TAIL BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lvt mirror load: its Vsg of about 0.5 V keeps the pair saturated with the input 0.2 V below PVIN
XMP1 D1 D1 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 D2 D1 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Common-source stage over a 2 uA sink. W 1 L 0.5 puts a quarter of the load's
* gate on D2; its offset is divided by the first stage's gain. L 0.35 leaked
* past the sink at ff_hot with D2 40 mV below PVIN. Delay tables, 10 mV step:
* 9 ns at tt, 35 ns at ff_hot, where the stage still conducts with D2 near PVIN.
XMCS CSOUT D2 PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSK CSOUT BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FLAG_RAW, L 0.5 for leakage at ff_hot; delay tables give 0.5 ns into 10 fF at ss_cold
XMIP RAW CSOUT PVIN PVIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN RAW CSOUT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* FLAGB = nand(FLAG_RAW, FLAG_VALID)
XMAP1 FLAGB RAW PVIN PVIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAP2 FLAGB FLAG_VALID PVIN PVIN sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN1 FLAGB RAW NA VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMAN2 NA FLAG_VALID VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FLAG output buffer
XMOP FLAG FLAGB PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON FLAG FLAGB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
