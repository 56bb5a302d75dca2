* NOWEL loop bench: V/I loop phase margin, ladder offset and host loop margin
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
xrefs pvin 0 vref ibias bench_refs

* host regulator, sensed through a series source for its own loop gain
xhost pvin ctrl out sense 0 host_ldo dropout=0.4
Vhost out sense 0 ac 0
Vload out load 0
Iload load 0 2.5m

* awake, flag blanked
Vpd pd 0 0
Rvalid flag_valid 0 100k
xdut pvin 0 ctrl out vref ibias pd flag_valid flag nowel

* V/I loop probes. The loop runs through two nets only, the OTA output (fgate)
* and the ladder top (xdut.xvi.fb). A test current into each in turn gives the
* two forward ratios, whose product stands in for the loop gain where each stage
* is unilateral, so nothing has to be inserted in the macro.
Ifgate 0 xdut.fgate dc 0 ac 1
Ifb 0 xdut.xvi.fb dc 0 ac 0

.control
set num_threads=1
save v(xdut.fgate) v(xdut.xvi.fb) v(vref) v(out) v(sense)
op
let ladder_offset_mv = (v(xdut.xvi.fb) - v(vref)) * 1e3
echo "ladder_offset_mv = $&ladder_offset_mv"

* V/I loop: follower ratio, then OTA ratio
ac dec 40 100 1g
let follower = v(xdut.xvi.fb) / v(xdut.fgate)
alter @ifgate[acmag]=0
alter @ifb[acmag]=1
ac dec 40 100 1g
let ota = v(xdut.fgate) / v(xdut.xvi.fb)
let loop_gain = -ac1.follower * ota
let loop_mag = abs(loop_gain)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac loop_dc_db find loop_db at=100
meas ac phase_cross find loop_phase when loop_mag=1 fall=1
let pm_deg = 180 + phase_cross
echo "pm_deg = $&pm_deg"
echo "loop_dc_db = $&loop_dc_db"

* Host loop at 0.5, 5 and 7.5 mA, by voltage injection at its sense input
alter @ifb[acmag]=0
alter @vhost[acmag]=1
set host_worst = 360
foreach label 500 5000 7500
  let load_amps = $label * 1e-6
  alter @iload[dc] = $&load_amps
  op
  ac dec 40 1k 1g
  let host_gain = -v(out) / v(sense)
  let host_mag = abs(host_gain)
  let host_phase = 180 / pi * cph(host_gain)
  meas ac host_cross find host_phase when host_mag=1 fall=1
  let host_pm = 180 + host_cross
  echo "host_pm_deg_at_${label}ua = $&host_pm"
  if host_pm < $host_worst
    set host_worst = $&host_pm
  end
end
echo "host_pm_deg = $host_worst"
.endc
.end
