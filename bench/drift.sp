* NOWEL trip drift bench: trip at the run's temperature against the trip at 27 C
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* load ramped at 1 mA/us from 4 mA, read through its own 0 V source
Vload out load 0
Iload load 0 PWL(0 4m 3u 4m 5.5u 6.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)

* trip at the run's temperature
tran 5n 5.5u 0 5n
let half = v(pvin)[0] / 2
meas tran t_trip when v(flag)=$&half rise=1 from=3u
meas tran i_trip find i(vload) at=t_trip
set trip_run = $&i_trip

* the same circuit again at 27 C. No reset here: it reloads the deck, whose .temp
* card then restores the run's temperature.
option temp=27
tran 5n 5.5u 0 5n
let half = v(pvin)[0] / 2
meas tran t_trip_27 when v(flag)=$&half rise=1 from=3u
meas tran i_trip_27 find i(vload) at=t_trip_27

let trip_ma = $trip_run * 1000
let trip_27_ma = i_trip_27 * 1000
let drift_pct = 100 * ($trip_run / i_trip_27 - 1)
print trip_ma trip_27_ma drift_pct
.endc
.end
