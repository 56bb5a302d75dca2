* NOWEL sense slice: sense unit centred among eight pass units, with dummies
.subckt nowel_slice PVIN CTRL OUT SNS

* row D P P P P S P P P P D; every unit W 16 L 1 (16 um2 of gate, 2.0 % sigma sense error)
XMD1 PVIN PVIN PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP1 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP2 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP3 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP4 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS SNS CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP5 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP6 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP7 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMP8 OUT CTRL PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMD2 PVIN PVIN PVIN PVIN sky130_fd_pr__pfet_01v8 W=16 L=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends
