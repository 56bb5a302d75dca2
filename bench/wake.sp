* NOWEL wake bench: power-down released with the load at a fraction of its trip
.include ../cir/nowel.spice
.include env.inc
.include seq_cosim.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* chip reset and the 2 MHz clock, each through 1 kohm
Vrst rst_src 0 PWL(0 0 0.5u 0 0.502u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 PULSE(0 {vdd} 0.25u 2n 2n 248n 500n)
Rclk clk_src clk 1k
Cclk clk 0 5f
xseq clk rst_n pd flag_valid pvin 0 nowel_seq_cosim

* Bench sequencing. The load ramps at 1 mA/us from 10.5 us, once FLAG_VALID is
* up. The first FLAG rise sets a latch, which freezes the ramp's value (in mA)
* and the time (in us) on two track-and-hold nodes. The load then goes to
* load_ratio times the trip, PD is raised 0.6 us later and released 3 us after
* that. The co-simulated sequencer cannot be reset, so this runs as one transient.
Blatch latch 0 V = (V(latch_d) > 0.5 || (V(flag) > {vdd} / 2 && time > 10.5u)) ? 1 : 0
Rlatch latch latch_d 1k
Clatch latch_d 0 1p
Bramp ramp 0 V = 2.5 + max(0, time - 10.5u) * 1e6
Bheld 0 held I = (1 - V(latch)) * (V(ramp) - V(held)) * 1m
Cheld held 0 1p
Btime 0 t_latch I = (1 - V(latch)) * (time * 1e6 - V(t_latch)) * 1m
Ctime t_latch 0 1p
Bpd pd_src 0 V = {vdd} * V(latch) * min(1, max(0, (time * 1e6 - V(t_latch) - 0.6) / 0.002))
+ * min(1, max(0, (V(t_latch) + 3.6 - time * 1e6) / 0.002))
Rpd pd_src pd 1k

* load in mA, read through its own 0 V source
Vload out load 0
Vratio ratio 0 {load_ratio}
Bload load 0 I = 1m * ((1 - V(latch)) * V(ramp) + V(latch) * V(ratio) * V(held))

.control
set num_threads=1
save v(pvin) v(pd) v(flag) v(flag_valid) i(vload) v(held) v(t_latch) v(latch) v(ratio)
tran 5n 30u 0 5n
let half = v(pvin)[0] / 2
set half_value = $&half
let last = length(time) - 1
let trip_ma = v(held)[last]

* Both figures rest on the latch edge, so a run in which FLAG never rose gives
* neither of them.
meas tran t_latched when v(latch)=0.5 rise=1
let t_pd_fall = t_latched + 3.6u
meas tran t_valid when v(flag_valid)=$half_value rise=1 from=$&t_pd_fall
let valid_us = (t_valid - t_pd_fall) * 1e6
print trip_ma valid_us

* FLAG sampled every 5 ns while FLAG_VALID is high after the wake
let expect = v(ratio)[0] gt 1
set expect_value = $&expect
set t_from = $&t_pd_fall
linearize v(flag) v(flag_valid)
let awake = (v(flag_valid) gt $half_value) * (time gt $t_from)
let wrong = awake * ((v(flag) gt $half_value) ne $expect_value)
let wrong_flags = mean(wrong) * length(wrong)
print wrong_flags
.endc
.end
