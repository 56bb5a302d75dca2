* NOWEL core bench: current ratio of the sensing core at its trip
.include ../cir/nowel_core.spice
.include env.inc

Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 0
Rpd pd_src pd 1k
xvalid pvin flag_valid valid_high

* Mirror input from the bench's 1 uA kit PMOS mirror, read through its own 0 V source
xrefs pvin 0 vref iin_src bench_refs master=1u
Viin iin_src iin 0

* Comparator bias: the master bias unit at 1 uA, and the cascode diode at 0.47 uA
Ibn pvin bn 1u
XMBN bn bn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Incas pvin ncas 0.47u
XMNC ncas ncas 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* The other 992 pass units, with the host holding OUT at vdd - dropout
XMPASS out ctrl pvin pvin sky130_fd_pr__pfet_01v8 W=16 L=1 m=992 mult=992 ad=4.64 as=4.64 pd=32.58 ps=32.58
xhost pvin ctrl out out 0 host_ldo dropout={dropout}
xcore pvin vssd pd ctrl out iin bn ncas csout flag_valid flag nowel_core
Cflag flag 0 10f

Vload out load 0
Iload load 0 PWL(0 2.5m 3u 2.5m 8u 7.5m)

.control
set num_threads=1
save v(pvin) v(flag) i(vload) i(viin)
tran 5n 8u 0 5n
let half = v(pvin)[0] / 2
meas tran t_trip when v(flag)=$&half rise=1 from=3u
meas tran i_trip find i(vload) at=t_trip
meas tran i_in avg i(viin) from=2u to=3u
let ratio = i_trip / i_in
print ratio i_trip i_in
.endc
.end
