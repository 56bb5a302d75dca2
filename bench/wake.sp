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
* A load inside the hysteresis band, where the state left by power-down matters
* most, wakes a second time: 13 us after the first release PD is raised again
* and held for 100 us, as between duty cycles. Both wakes are judged.
.param long_hold_us = {load_ratio > 0.9 && load_ratio < 1 ? 100 : 0}
Vhold long_hold 0 {long_hold_us}
Blatch latch 0 V = (V(latch_d) > 0.5 || (V(flag) > {vdd} / 2 && time > 10.5u)) ? 1 : 0
Rlatch latch latch_d 1k
Clatch latch_d 0 1p
Bramp ramp 0 V = 2.5 + max(0, time - 10.5u) * 1e6
Bheld 0 held I = (1 - V(latch)) * (V(ramp) - V(held)) * 1m
Cheld held 0 1p
Btime 0 t_latch I = (1 - V(latch)) * (time * 1e6 - V(t_latch)) * 1m
Ctime t_latch 0 1p
Bpd pd_src 0 V = {vdd} * V(latch) * max(
+ min(1, max(0, (time * 1e6 - V(t_latch) - 0.6) / 0.002))
+ * min(1, max(0, (V(t_latch) + 3.6 - time * 1e6) / 0.002)),
+ min(1, max(0, (time * 1e6 - V(t_latch) - 16.6) / 0.002))
+ * min(1, max(0, (V(t_latch) + 16.6 + V(long_hold) - time * 1e6) / 0.002)))
Rpd pd_src pd 1k

* Time step grid
* The maximum step is 1 us, and the clock's edges hold it under 250 ns. The
* corners of these pulses set a breakpoint every 20 ns, and ngspice cuts the
* step after each to a tenth of the gap, which keeps it near 5 ns from the ramp
* to the entry into the long hold (10 to 34 us) and from 1 us before its
* earliest release to the end.
* Against a 5 ns maximum step over the whole run, the wake times at tt moved
* by 0.3 ns and the trip by 0.1 uA, at less than half the run time.
Vgrid_wake grid_wake 0 PULSE(0 1 10u 20n 20n 20n 60n 400)
Rgrid_wake grid_wake 0 1k
Vgrid_long grid_long 0 PULSE(0 1 {max(34, 26 + long_hold_us) * 1u} 20n 20n 20n 60n)
Rgrid_long grid_long 0 1k

* load in mA, read through its own 0 V source
Vload out load 0
Vratio ratio 0 {load_ratio}
Bload load 0 I = 1m * ((1 - V(latch)) * V(ramp) + V(latch) * V(ratio) * V(held))

.control
set num_threads=1
save v(pvin) v(pd) v(flag) v(flag_valid) i(vload) v(held) v(t_latch) v(latch) v(ratio)
+ v(xenv.xdut.iref) v(xenv.xdut.ncas) v(xenv.xdut.pcas) v(xenv.xdut.fgate) v(xenv.xdut.fold)
+ v(xenv.xdut.xcore.sns)
let long_hold = @vhold[dc] * 1u
if long_hold > 0
  let t_stop = 43u + long_hold
else
  let t_stop = 30u
end
tran 5n $&t_stop 0 1u
rusage time tranpoints
let half = v(pvin)[0] / 2
set half_value = $&half
let last = length(time) - 1
let trip_ma = v(held)[last]

* Every figure rests on the latch edge, so a run in which FLAG never rose gives
* none of them.
meas tran t_latched when v(latch)=0.5 rise=1
let t_pd_fall = t_latched + 3.6u
meas tran t_valid when v(flag_valid)=$half_value rise=1 from=$&t_pd_fall
let valid_us = (t_valid - t_pd_fall) * 1e6
let t_release = t_pd_fall

* the second wake, after the long hold
if long_hold > 0
  let t_long_fall = t_latched + 16.6u + long_hold
  meas tran t_long_valid when v(flag_valid)=$half_value rise=1 from=$&t_long_fall
  let short_valid_us = valid_us
  let long_valid_us = (t_long_valid - t_long_fall) * 1e6
  let longer = long_valid_us gt short_valid_us
  let valid_us = longer * long_valid_us + (1 - longer) * short_valid_us
  let t_release = t_long_fall
  print short_valid_us long_valid_us
end
let hold_us = long_hold * 1e6
print trip_ma hold_us valid_us

* Node voltages just before the last release. PD's edge starts a few ns ahead
* of t_release, because the held latch time trails the latch by about 1 ns.
let t_read = t_release - 20n
meas tran gate_v find v(xenv.xdut.iref) at=$&t_read
meas tran ncas_v find v(xenv.xdut.ncas) at=$&t_read
meas tran pcas_v find v(xenv.xdut.pcas) at=$&t_read
meas tran ota_v find v(xenv.xdut.fgate) at=$&t_read
meas tran fold_v find v(xenv.xdut.fold) at=$&t_read
meas tran sns_v find v(xenv.xdut.xcore.sns) at=$&t_read

* FLAG sampled every 5 ns while FLAG_VALID is high after the first wake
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
