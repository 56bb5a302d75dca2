* NOWEL power-down bench: detector current with PD high, pass array excluded
.include ../cir/nowel.spice
.include env.inc

* The pass array's current goes to OUT and the load, never to VSS, so the
* macro's VSS current is the detector's own, but for what the sense unit passes
* to OUT through the open SNS resistor switch. That is read from the switch and
* added; reading it by device name holds while the core is a schematic.
Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 PWL(0 0 1u 0 1.002u {vdd})
Rpd pd_src pd 1k
Rvalid flag_valid 0 100k
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4
Cflag flag 0 10f

Vload out load 0
Iload load 0 2.5m

.control
set num_threads=1
save i(vvss) v(flag) @m.xenv.xdut.xcore.xcomp.xmrs.msky130_fd_pr__pfet_01v8_lvt[id]
tran 10n 8u 0 10n
meas tran i_vss avg i(vvss) from=5u to=8u
let i_switch = @m.xenv.xdut.xcore.xcomp.xmrs.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran i_sense_out avg i_switch from=5u to=8u
let ipd_ua = (i_vss + abs(i_sense_out)) * 1e6
print ipd_ua
.endc
.end
