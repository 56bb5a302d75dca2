* NOWEL quiet bench: detector supply current with the load just below its trip
.include ../cir/nowel.spice
.include env.inc

.param i_start=2.5m i_stop=7.5m t_reach=7u
Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

Vload out load 0
Iload load 0 PWL(0 {i_start} 2u {i_start} {t_reach} {i_stop} 20u {i_stop})

.control
set num_threads=1
save v(pvin) v(flag) i(vload) i(vvss)

* trip on a 1 mA/us ramp
tran 5n 7u 0 5n
let half = v(pvin)[0] / 2
meas tran t_trip when v(flag)=$&half rise=1 from=2u
meas tran i_trip find i(vload) at=t_trip

* Hold 5 % below it, so FLAG stays low with the comparator near its decision.
* The load is ramped into the hold from 2.5 mA, because an operating point taken
* inside the hysteresis band can come out with FLAG either way.
let i_hold = 0.95 * i_trip
set trip_value = $&i_trip
let t_hold = 2u + (i_hold - 2.5m) * 1e-3
alterparam i_stop = $&i_hold
alterparam t_reach = $&t_hold
reset
tran 5n 9u 0 5n
meas tran flag_max max v(flag) from=6u to=9u
meas tran i_vss avg i(vvss) from=6u to=9u
let idd_ua = i_vss * 1e6
let trip_ma = $trip_value * 1000
print trip_ma idd_ua flag_max
.endc
.end
