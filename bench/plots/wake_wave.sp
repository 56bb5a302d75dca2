* NOWEL wake-up waveform: power-down released with the load above the trip, then ramped down
.include ../../cir/nowel.spice
.include ../env.inc
.include ../seq_cosim.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
xenv pvin vssd out pd flag_valid flag nowel_env dropout={dropout}
Cflag flag 0 10f

* PD held high from the start and released at 2 us, through 1 kohm
Vpd pd_src 0 PWL(0 {vdd} 2u {vdd} 2.002u 0)
Rpd pd_src pd 1k

* power-on reset and the 2 MHz clock
Vrst rst_src 0 PWL(0 0 0.5u 0 0.502u {vdd})
Rrst rst_src rst_n 1k
Vclk clk_src 0 PULSE(0 {vdd} 0.25u 2n 2n 248n 500n)
Rclk clk_src clk 1k
Cclk clk 0 5f
xseq clk rst_n pd flag_valid pvin 0 nowel_seq_cosim

* 7 mA lies above the trip at every corner. The load falls at 1 mA/us from
* 13 us, once FLAG_VALID is up, to show the release.
Vload out load 0
Iload load 0 PWL(0 7m 13u 7m 17.5u 2.5m 19u 2.5m)

.control
set num_threads=1
save v(pvin) v(pd) v(flag_valid) v(flag) i(vload)
tran 5n 19u 0 5n
let load_ma = i(vload) * 1000
let points = length(time)
print points
set wr_singlescale
set wr_vecnames
wrdata wake_wave.dat v(pd) v(flag_valid) v(flag) load_ma v(pvin)
.endc
.end
