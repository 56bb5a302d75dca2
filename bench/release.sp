* NOWEL release bench: trip and release at a fine step, and FLAG falling once
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* The load starts above every trip, so FLAG rises when FLAG_VALID does, and
* then falls through the release at 1 mA/us. A 0.2 ns step is needed to see
* FLAG chatter: at 1 ns and more the solver damps it.
Vload out load 0
* The trip bench's ramps (1 mA/us up from 2.5 mA, down from 7.5 mA), whose 5 ns
* step puts FLAG's edges on a grid of 5 uA of load (0.12 % of release); here
* both edges are read to 0.2 uA. The trip does not move with the hold before
* the ramp, but it moves by 6 uA if the ramp starts at 3.5 mA.
Iload load 0 PWL(0 2.5m 1u 2.5m 6u 7.5m 10u 3.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)
tran 0.2n 10u 0 0.2n
let half = v(pvin)[0] / 2
meas tran t_first when v(flag)=$&half rise=1
meas tran i_first find i(vload) at=t_first
meas tran t_last when v(flag)=$&half fall=last from=6u
meas tran i_last find i(vload) at=t_last

* high-to-low steps of FLAG over the whole run
let high = v(flag) gt half
let count = length(high)
let before = high[0,count-2]
let after = high[1,count-1]
let step_down = before gt after
let falls = mean(step_down) * (count - 1)
let trip_ma = i_first * 1000
let release_ma = i_last * 1000
let release_pct = (i_first - i_last) / i_first * 100
print falls trip_ma release_ma release_pct
.endc
.end
