* NOWEL trip against the load's ramp rate: load ramped from 2.5 to 7 mA at ramp_ma_us
.include ../../cir/nowel.spice
.include ../env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* The ramp starts from 2.5 mA, so the sense node has settled to its lag at the
* fastest ramp (10 mA/us) long before the trip.
Vload out load 0
Iload load 0 PWL(0 2.5m 1u 2.5m {1u + 4.5u / ramp_ma_us} 7m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)

* The maximum step moves the load by 5 uA, 0.1 % of the trip, at every rate
let t_end = @iload[pwl][4]
let rate = 4.5e-6 / (t_end - 1u)
let t_max = 5e-9 / rate
tran $&t_max $&t_end 0 $&t_max
rusage time tranpoints
let ramp_ma_us = rate
let half = v(pvin)[0] / 2
meas tran t_trip when v(flag)=$&half rise=1 from=1u
meas tran i_trip find i(vload) at=t_trip
let trip_ma = i_trip * 1000
print ramp_ma_us trip_ma
.endc
.end
