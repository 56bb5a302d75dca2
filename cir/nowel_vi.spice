* NOWEL V/I converter: VREF across a 500 kohm poly ladder, 1 uA out at IOUT

.subckt nowel_vi PVIN VSS VREF BP PCAS IOUT FGATE FOLD

* OTA tail, one BP unit
XMT tail BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
* gm/ID about 14 at 0.5 uA, and L 8 for output resistance (OTA gain about 190).
* The wells go to PVIN. The body effect lifts the tail, which keeps XMPA out of
* triode at ff_hot, where its drain sits only 0.15 V below a tail tied to the wells.
XMPA ota_m VREF tail PVIN sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMPB FGATE fb tail PVIN sky130_fd_pr__pfet_01v8_lvt W=16 L=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Mirror load, 32 um2 for offset. A longer L adds no gain in these models.
XMNA ota_m ota_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB FGATE ota_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Compensation, 0.98 pF
XCC FGATE VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* Follower
* L 0.9 is the longest the kit bins. At W 4 its gate sits 0.42 to 0.67 V at 1 uA,
* inside the OTA's output range at every corner.
XMF FOLD FGATE fb VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ladder, 525.4 kohm at tt: ten res_high_po segments of 52.0 kohm and a 5.4 kohm
* res_generic_po segment. It sits 5 % above 500 kohm, which puts the typical trip
* at 4.84 mA, because the resistor corners spread the trip further up than down
* (the mean and 3 sigma of the ss MOS, low resistor crossing reached 6.76 mA).
XRL1 fb l1 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL2 l1 l2 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL3 l2 l3 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL4 l3 l4 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL5 l4 l5 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL6 l5 l6 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL7 l6 l7 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL8 l7 l8 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL9 l8 l9 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL10 l9 l10 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRG l10 VSS sky130_fd_pr__res_generic_po W=0.5 L=50

* Fold mirror, low-voltage cascode
* The follower drain is the diode node FOLD, so a clamp on FOLD also sources the
* follower's current. Power-down needs PCAS at PVIN, which cuts both cascodes.
* XM1 and XM2 are 144 um2 each for 0.7 % sigma of mismatch, at W/L 1 so that
* FOLD stays 0.27 V above the ladder at ss_cold.
XM1 fold_a FOLD PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 fold_b FOLD PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cascodes, wide for a low Vsg, so XM1 and XM2 get 0.3 to 0.45 V
XM3 FOLD PCAS fold_a PVIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 IOUT PCAS fold_b PVIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
CWFB fb VSS 10f
CWFOLD FOLD VSS 10f

.ends nowel_vi
