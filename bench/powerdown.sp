* NOWEL power-down bench: detector current with PD high, pass array excluded
.include ../cir/nowel.spice
.include env.inc

* The pass array's current goes to OUT and the load, never to VSS, so the
* macro's VSS current is the detector's own, but for what the sense unit passes
* to OUT through the open SNS resistor switch. That current is read across the
* SNS resistor and added. A replica of the resistor at the same corner gives its
* value; the drawn one is four segments, 1.5 % longer in the model.
Vpvin pvin 0 {vdd}
Vvss vssd 0 0
Vpd pd_src 0 PWL(0 0 1u 0 1.002u {vdd})
Rpd pd_src pd 1k
Rvalid flag_valid 0 100k
xenv pvin vssd out pd flag_valid flag nowel_env dropout=0.4
Cflag flag 0 10f

Vload out load 0
Iload load 0 2.5m

Vreplica replica 0 1
XRREPLICA replica 0 0 sky130_fd_pr__res_high_po_0p35 l=200

.control
set num_threads=1
save i(vvss) i(vreplica) v(flag) v(xenv.xdut.xcore.sns) v(xenv.xdut.xcore.rsw)
tran 10n 8u 0 10n
meas tran i_vss avg i(vvss) from=5u to=8u
meas tran i_replica avg i(vreplica) from=5u to=8u
let r_sense = -1 / i_replica
let v_resistor = v(xenv.xdut.xcore.sns) - v(xenv.xdut.xcore.rsw)
meas tran v_switch avg v_resistor from=5u to=8u
let ipd_ua = (i_vss + abs(v_switch) / r_sense) * 1e6
print ipd_ua
.endc
.end
