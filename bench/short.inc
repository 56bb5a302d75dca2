* NOWEL short bench body, shared by the benches at full and least host drive
.include ../cir/nowel.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd 0 0
xvalid pvin flag_valid valid_high
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4 host_imax={host_ua * 1u}
Cflag flag 0 10f

* steady load, then the short: a 1 ohm bench switch closing in 2 ns
Vload out load 0
Iload load 0 {iload_ma * 1m}
Vshort gshort 0 PWL(0 0 3u 0 3.002u 1)
Sshort out 0 gshort 0 short_switch
.model short_switch sw vt=0.5 vh=0 ron=1 roff=1g

.control
set num_threads=1
save v(pvin) v(flag) v(out)
tran 2n 5u 0 2n
let half = v(pvin)[0] / 2
meas tran flag_before max v(flag) from=2u to=3u
meas tran t_flag when v(flag)=$&half rise=1 from=3u
let flag_us = (t_flag - 3u) * 1e6
print flag_us flag_before
.endc
.end
