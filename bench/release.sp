* NOWEL release bench: FLAG falls once as the load ramps down through the release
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
Iload load 0 PWL(0 7m 2u 7m 6.5u 2.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)
tran 0.2n 6.5u 0 0.2n
let half = v(pvin)[0] / 2
meas tran t_last when v(flag)=$&half fall=last from=2u
meas tran i_last find i(vload) at=t_last

* high-to-low steps of FLAG over the whole run
let high = v(flag) gt half
let count = length(high)
let before = high[0,count-2]
let after = high[1,count-1]
let step_down = before gt after
let falls = mean(step_down) * (count - 1)
let release_ma = i_last * 1000
print falls release_ma
.endc
.end
