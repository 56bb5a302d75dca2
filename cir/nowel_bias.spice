* NOWEL master bias: BN, BP and the two cascode gate lines from the 1 uA input

.subckt nowel_bias PVIN VSS IBI BN BP NCAS PCAS

* Input diode, the BN unit
* The 21 kohm series resistor carries no DC current. It keeps the input switch's
* charge injection and the pin route off the BN line, and holds IBI at BN in power-down.
XMN0 IBI BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRIN IBI BN VSS sky130_fd_pr__res_high_po_0p35 L=20

* BP leg, one BN unit into the BP unit diode, 1 uA
XMN1 BP BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1 BP BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS leg, two BP units in series, 0.47 uA
XMP2A ncas_mid BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B NCAS BP ncas_mid PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS diode at 19 times the current density of a core mirror unit
* This keeps the unit drains 0.16 to 0.28 V above VSS over the corners.
XMN2 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NCAS decoupling, 0.5 pF. Each time FLAG falls, finger 13's gate switches share
* charge with this 0.47 uA line, and without it the 48 mV dip let SNS rebound
* past OUT, so FLAG chattered at the release at ss_cold and ff_cold.
XCNC NCAS VSS sky130_fd_pr__cap_mim_m3_1 W=16 L=16

* PCAS leg, two BN units in series, 0.46 uA
XMN3A pcas_mid BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3B PCAS BN pcas_mid VSS sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCAS diode, narrow and long for 0.3 to 0.45 V across the fold mirror devices
* PCAS falls to 0.44 V at ss_cold, still well above what the stacked sinks need.
XMP3 PCAS PCAS PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends nowel_bias
