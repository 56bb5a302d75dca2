* NOWEL master bias: BN, BP and the two cascode gate lines from the 0.25 uA input

.subckt nowel_bias PVIN VSS IBI BN BP NCAS PCAS

* Input diode, four units in series, so that a BN unit (W 2 L 4) carries 1 uA
* In these models a stack of four W 2 units carries less than a quarter of one
* unit at the same gate, and sat 6 to 12 mV high. W 2.22 brings BN to within
* 2 mV of the single 1 uA unit at every corner, the skewed sf and fs included.
* The 21 kohm series resistor carries no DC current. It keeps the input switch's
* charge injection and the pin route off the BN line, and holds IBI at BN in power-down.
XMN0A IBI BN in1 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN0B in1 BN in2 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN0C in2 BN in3 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN0D in3 BN VSS VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XRIN IBI BN VSS sky130_fd_pr__res_high_po_0p35 L=20

* BP leg, 0.5 uA: two input-stack units into one W 2 L 7.3 diode
* The diode length holds BP within 2 mV of the single 1 uA unit at the five
* sign-off corners, and within 3.2 mV at the skewed sf corner. Half the old
* current is as low as the release row allows, because BP also sets the NCAS
* leg, and a softer BP let NCAS drift on the trip ramp.
XMN1A BP BN bp1 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN1B bp1 BN VSS VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMP1 BP BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=7.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS leg, two BP units in series, 0.47 uA
* It keeps its current. At 0.12 and 0.31 uA the line rose with SNS on the
* trip ramp, through the finger cascodes, and the release at ss_hot and 0.6 V
* dropout grew from 11.19 to 11.30 % and more.
XMP2A ncas_mid BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2B NCAS BP ncas_mid PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NCAS diode at 19 times the current density of a core mirror unit
* This keeps the unit drains 0.16 to 0.28 V above VSS over the corners.
XMN2 NCAS NCAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* NCAS decoupling, 0.2 pF here and 0.3 pF on the wake-up kick line in the
* power-down block. Each time FLAG falls, finger 13's gate switches share charge
* with this line, and without the 0.5 pF the 48 mV dip let SNS rebound past
* OUT, so FLAG chattered at the release at ss_cold and ff_cold.
XCNC NCAS VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* PCAS leg, 0.12 uA: four input-stack units over a W 2 L 16
* The long device at the bottom gives the leg the same spread over the corners
* as the two-unit leg it replaces, so PCAS stays within 3 mV at the five
* sign-off corners and within 6 mV at the skewed sf and fs corners.
XMN3A PCAS BN pc1 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN3B pc1 BN pc2 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN3C pc2 BN pc3 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN3D pc3 BN pc4 VSS sky130_fd_pr__nfet_01v8 W=2.22 L=4 ad=0.64 as=0.64 pd=5.02 ps=5.02
XMN3E pc4 BN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PCAS diode, four lvt W 0.42 L 6.8 in series, for 0.3 to 0.45 V across the fold
* mirror devices. PCAS falls to 0.44 V at ss_cold, still well above what the
* stacked sinks need.
XMP3A pcd1 PCAS PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=6.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3B pcd2 PCAS pcd1 PVIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=6.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3C pcd3 PCAS pcd2 PVIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=6.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3D PCAS PCAS pcd3 PVIN sky130_fd_pr__pfet_01v8_lvt W=0.42 L=6.8 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends nowel_bias
