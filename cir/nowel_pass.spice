* NOWEL pass array outside the sense slice
.subckt nowel_pass PVIN CTRL OUT

* 992 units of W 16 L 1; with the slice's eight this makes the 1000 of the threshold.
* m sets the current and mult the mismatch, so the array averages 992 draws.
XMP OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 m=992 mult=992 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
