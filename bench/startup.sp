* NOWEL start-up bench: reference current settled to 1 % after a 100 us power-down
.include ../cir/nowel.spice
.include env.inc

.param t_release=101u
Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 2n} 0)
Rpd pd_src pd 1k
Rvalid flag_valid 0 100k
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4
Cflag flag 0 10f

Vload out load 0
Iload load 0 2.5m

.include iref_replica.inc

* Time step grid
* The hold runs at a maximum step of 1 us, since nothing moves in power-down.
* From 1 us before the release, the corners of this pulse set a breakpoint every
* 20 ns, and ngspice cuts the step after each to a tenth of the gap, which keeps
* it near 5 ns. The settling time moved by 0.3 ns against a 5 ns maximum step
* over the whole run.
Vgrid grid 0 PULSE(0 1 {t_release - 1u} 20n 20n 20n 60n)
Rgrid grid 0 1k

.control
set num_threads=1
* channel current, free of the junction charge that the copied drain swings
save @m.xmrc.msky130_fd_pr__nfet_01v8[id] v(xenv.xdut.iref) v(xenv.xdut.ncas) v(xenv.xdut.pcas)
+ v(xenv.xdut.fgate) v(xenv.xdut.fold) v(xenv.xdut.xcore.sns) v(pd)
let t_release = @vpd[pwl][2]
tran 5n 112u 0 1u
rusage time tranpoints

* node voltages at the release
meas tran gate_v find v(xenv.xdut.iref) at=$&t_release
meas tran ncas_v find v(xenv.xdut.ncas) at=$&t_release
meas tran pcas_v find v(xenv.xdut.pcas) at=$&t_release
meas tran ota_v find v(xenv.xdut.fgate) at=$&t_release
meas tran fold_v find v(xenv.xdut.fold) at=$&t_release
meas tran sns_v find v(xenv.xdut.xcore.sns) at=$&t_release

let iref = @m.xmrc.msky130_fd_pr__nfet_01v8[id]
meas tran iref_final avg iref from=111u to=112u
let iref_error = abs(iref / iref_final - 1)
meas tran settled_at when iref_error=0.01 fall=last
let settle_us = (settled_at - t_release - 2n) * 1e6
let iref_ua = iref_final * 1e6
print settle_us iref_ua
.endc
.end
