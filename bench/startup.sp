* NOWEL start-up bench: reference current settled to 1 % after power-down release
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 PWL(0 {vdd} 1u {vdd} 1.002u 0)
Rpd pd_src pd 1k
Rvalid flag_valid 0 100k
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4
Cflag flag 0 10f

Vload out load 0
Iload load 0 2.5m

* I_REF replica
* The drawn core's devices cannot be read by name, so I_REF is read from one
* output unit (bottom and cascode) in 65 copies, whose gates and drain copy the
* macro's mirror gate, cascode gate and SNS. FLAG stays low here, so finger 13
* has NCAS on its cascode gate like the others.
Bgate replica_gate 0 V = V(xenv.xdut.iref)
Bcas replica_cas 0 V = V(xenv.xdut.ncas)
Bdrain replica_drain 0 V = V(xenv.xdut.xcore.sns)
XMRC replica_drain replica_cas replica_mid 0 sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=65 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB replica_mid replica_gate 0 0 sky130_fd_pr__nfet_01v8 W=2 L=8 m=65 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
* channel current, free of the junction charge that the copied drain swings
save @m.xmrc.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u 0 5n
let iref = @m.xmrc.msky130_fd_pr__nfet_01v8[id]
meas tran iref_final avg iref from=11u to=12u
let iref_error = abs(iref / iref_final - 1)
meas tran settled_at when iref_error=0.01 fall=last
let settle_us = (settled_at - 1.002u) * 1e6
let iref_ua = iref_final * 1e6
print settle_us iref_ua
.endc
.end
