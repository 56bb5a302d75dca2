* NOWEL trip waveform: FLAG and the comparator input over a 2.5 to 7.5 to 2.5 mA load ramp
.include ../../cir/nowel.spice
.include ../env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* 1 mA/us both ways, as in the trip bench
Vload out load 0
Iload load 0 PWL(0 2.5m 3u 2.5m 8u 7.5m 13u 2.5m 14u 2.5m)

.control
set num_threads=1
save v(pvin) v(flag) v(out) v(xenv.xdut.xcore.sns) i(vload)
tran 5n 14u 0 5n
let sense_mv = (v(xenv.xdut.xcore.sns) - v(out)) * 1000
let load_ma = i(vload) * 1000
let points = length(time)
print points
set wr_singlescale
set wr_vecnames
wrdata trip_wave.dat load_ma v(flag) sense_mv v(pvin)
.endc
.end
