* NOWEL V/I converter: the ladder held at VREF plus a PTAT offset, 0.96 uA out at IOUT

.subckt nowel_vi PVIN VSS VREF BP PCAS IOUT FGATE FOLD

* OTA tail, two BP units in series, 0.47 uA
XMT1 tail_mid BP PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 tail BP tail_mid PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair, one unit a side, wells on PVIN
* The 5:1 load below runs XMPA at five times the current of XMPB, so the loop
* settles with fb 152 mV above VREF at 27 C (126 mV at -40 C, 181 mV at 125 C).
* Both sides sit in moderate to strong inversion (gm/ID 8 and 13 at tt): in weak
* inversion the offset rose only 1.5e-3/K of itself in these models, since the
* subthreshold slope falls as the temperature rises.
XMPA ota_m VREF tail PVIN sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB FGATE fb tail PVIN sky130_fd_pr__pfet_01v8_lvt W=4 L=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Mirror load, five units on the VREF side and one on the output
* The large side is the diode, away from fb, so the ladder node gains no pole.
XMNA ota_m ota_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 m=5 mult=5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB FGATE ota_m VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Compensation, about 0.25 pF
* The output side carries 80 nA, so its gm is a seventh of the old equal pair's.
* With the old 0.98 pF the start-up took 7.2 us at ss_hot.
XCC FGATE VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Follower
* L 0.9 is the longest the kit bins. Its gate sits 0.64 to 0.82 V, 0.53 V or more
* below the tail. Its drain FOLD is only 0.16 V above fb at ss_cold.
XMF FOLD FGATE fb VSS sky130_fd_pr__nfet_03v3_nvt W=4 L=0.9 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ladder, 678 kohm at tt: thirteen res_high_po segments of 52.0 kohm and a
* 1.9 kohm res_generic_po segment, so 0.962 uA at 27 C with fb at 0.652 V. At
* 0.952 uA the mean and 3 sigma of 200 trip samples spanned 3.97 mA (ss_cold) to
* 5.92 mA (ff_cold), and the extra 1 % centres them in 4.0 to 6.0 mA.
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
XRL11 l10 l11 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL12 l11 l12 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRL13 l12 l13 VSS sky130_fd_pr__res_high_po_0p35 L=51.3
XRG l13 VSS sky130_fd_pr__res_generic_po W=0.5 L=18

* Fold mirror, low-voltage cascode
* The follower drain is the diode node FOLD, so a clamp on FOLD also sources the
* follower's current. Power-down needs PCAS at PVIN, which cuts both cascodes.
* XM1 and XM2 are 144 um2 each for 0.7 % sigma of mismatch, at W/L 1.
XM1 fold_a FOLD PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2 fold_b FOLD PVIN PVIN sky130_fd_pr__pfet_01v8_lvt W=12 L=12 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Cascodes, wide for a low Vsg, so XM1 and XM2 get 0.3 to 0.45 V
XM3 FOLD PCAS fold_a PVIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM4 IOUT PCAS fold_b PVIN sky130_fd_pr__pfet_01v8_lvt W=8 L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Wire loads
CWFB fb VSS 10f
CWFOLD FOLD VSS 10f

.ends nowel_vi
