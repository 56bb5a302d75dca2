* NOWEL ripple bench: trip shift under a 100 mV peak-to-peak, 100 kHz ripple on PV_IN
.include ../cir/nowel.spice
.include env.inc

.param ripple=0 phase=0
Vpvin pvin 0 SIN({vdd} {ripple} 100k 0 0 {phase})
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

Vload out load 0
Iload load 0 PWL(0 2.5m 3u 2.5m 8u 7.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload)

* clean supply
tran 5n 8u 0 5n
let half = v(pvin)[0] / 2
set half_value = $&half
meas tran t_clean when v(flag)=$half_value rise=1 from=3u
meas tran i_clean find i(vload) at=t_clean
set clean_value = $&i_clean

* The trip falls at one point of the ripple cycle, so four phases are run and
* the worst shift is kept.
alterparam ripple = 0.05
set shift_worst = 0
foreach degrees 0 90 180 270
  alterparam phase = $degrees
  reset
  tran 5n 8u 0 5n
  meas tran t_ripple when v(flag)=$half_value rise=1 from=3u
  meas tran i_ripple find i(vload) at=t_ripple
  let shift = abs(i_ripple - $clean_value) / $clean_value * 100
  echo "shift_pct_phase_$degrees = $&shift"
  if shift > $shift_worst
    set shift_worst = $&shift
  end
end
echo "shift_pct = $shift_worst"
.endc
.end
