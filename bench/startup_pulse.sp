* NOWEL start-up bench: reference current settled to 1 % after a short power-down pulse
.include ../cir/nowel.spice
.include env.inc

* A first release from power-down, awake_us awake, then PD high for pulse_ns
.param awake_time={awake_us}
.param pulse_time={pulse_ns}
.param t_first=1u
.param t_raise={t_first + 2n + awake_time * 1u}
.param t_release={t_raise + 2n + pulse_time * 1n}
Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 PWL(0 {vdd} {t_first} {vdd} {t_first + 2n} 0 {t_raise} 0 {t_raise + 2n} {vdd} {t_release} {vdd} {t_release + 2n} 0)
Rpd pd_src pd 1k
Rvalid flag_valid 0 100k
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4
Cflag flag 0 10f

Vload out load 0
Iload load 0 2.5m

.include iref_replica.inc

.control
set num_threads=1
save @m.xmrc.msky130_fd_pr__nfet_01v8[id] v(xenv.xdut.iref) v(xenv.xdut.bn) v(xenv.xdut.ncas)
+ v(xenv.xdut.pcas) v(xenv.xdut.bp) v(pd)
let t_release = @vpd[pwl][10]
let t_end = t_release + 12u
tran 5n $&t_end 0 5n

* bias lines at the second release
meas tran bn_v find v(xenv.xdut.bn) at=$&t_release
meas tran ncas_v find v(xenv.xdut.ncas) at=$&t_release
meas tran pcas_v find v(xenv.xdut.pcas) at=$&t_release
meas tran bp_v find v(xenv.xdut.bp) at=$&t_release

let iref = @m.xmrc.msky130_fd_pr__nfet_01v8[id]
let t_tail = t_end - 1u
meas tran iref_final avg iref from=$&t_tail to=$&t_end
let iref_error = abs(iref / iref_final - 1)
meas tran settled_at when iref_error=0.01 fall=last
let settle_us = (settled_at - t_release - 2n) * 1e6
let iref_ua = iref_final * 1e6
print settle_us iref_ua
.endc
.end
