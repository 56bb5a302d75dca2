* I_REF replica for the start-up benches
* The drawn core's devices cannot be read by name, so I_REF is read from one
* output unit (bottom and cascode) in 65 copies, whose gates and drain copy the
* macro's mirror gate, cascode gate and SNS. FLAG stays low in these benches, so
* finger 13 has NCAS on its cascode gate like the others. Its channel current is
* @m.xmrc.msky130_fd_pr__nfet_01v8[id].
Bgate replica_gate 0 V = V(xenv.xdut.iref)
Bcas replica_cas 0 V = V(xenv.xdut.ncas)
Bdrain replica_drain 0 V = V(xenv.xdut.xcore.sns)
XMRC replica_drain replica_cas replica_mid 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=65 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB replica_mid replica_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 m=65 ad=0.58 as=0.58 pd=4.58 ps=4.58
