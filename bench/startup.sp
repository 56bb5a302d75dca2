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

.control
set num_threads=1

* I_REF is the sum of the thirteen finger cascode currents into SNS. Device
* currents are read by name, which holds while the core is a schematic.
save @m.xenv.xdut.xcore.xmirror.xmc1.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc2.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc3.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc4.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc5.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc6.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc7.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc8.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc9.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc10.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc11.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc12.msky130_fd_pr__nfet_01v8[id] @m.xenv.xdut.xcore.xmirror.xmc13.msky130_fd_pr__nfet_01v8[id]
tran 2n 12u 0 5n

let iref_a = @m.xenv.xdut.xcore.xmirror.xmc1.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc2.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc3.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc4.msky130_fd_pr__nfet_01v8[id]
let iref_b = @m.xenv.xdut.xcore.xmirror.xmc5.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc6.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc7.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc8.msky130_fd_pr__nfet_01v8[id]
let iref_c = @m.xenv.xdut.xcore.xmirror.xmc9.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc10.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc11.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc12.msky130_fd_pr__nfet_01v8[id] + @m.xenv.xdut.xcore.xmirror.xmc13.msky130_fd_pr__nfet_01v8[id]
let iref = iref_a + iref_b + iref_c
meas tran iref_final avg iref from=11u to=12u
let iref_error = abs(iref / iref_final - 1)
meas tran settled_at when iref_error=0.01 fall=last
let settle_us = (settled_at - 1.002u) * 1e6
let iref_ua = iref_final * 1e6
print settle_us iref_ua
.endc
.end
