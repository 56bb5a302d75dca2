* NOWEL trip bench: load ramped 2.5 to 7.5 to 2.5 mA at 1 mA/us
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* load, read through its own 0 V source
Vload out load 0
Iload load 0 PWL(0 2.5m 3u 2.5m 8u 7.5m 13u 2.5m 14u 2.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)
tran 5n 14u 0 5n
let half = v(pvin)[0] / 2
meas tran t_trip when v(flag)=$&half rise=1 from=3u
meas tran t_release when v(flag)=$&half fall=1 from=8u
meas tran i_trip find i(vload) at=t_trip
meas tran i_release find i(vload) at=t_release
let trip_ma = i_trip * 1000
let release_pct = (i_trip - i_release) / i_trip * 100
print trip_ma release_pct
.endc
.end
