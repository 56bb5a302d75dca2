* NOWEL bench environment: chip reference, master bias and host LDO

* VREF through its 1 kohm source resistance, IBIAS from a kit PMOS mirror. The
* mirror gives the 0.25 uA master bias unless master is set (the core bench
* feeds the mirror input 1 uA from it).
.subckt bench_refs PVIN VSS VREF IBIAS master=0.25u
Vref vref_src VSS 0.5
Rref vref_src VREF 1k
Iref pgate VSS {master}
XMPD pgate pgate PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO IBIAS pgate PVIN PVIN sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Host LDO error amplifier holding OUT at vdd - dropout, sensed at SENSE (tied to
* OUT but for the loop bench). It is a single transconductor whose pole is set by
* its output resistance and the pass gate (about 130 pF), limited to VSS..PVIN and
* to 100 uA. OUT carries 1 nF with 100 ohm in series, so the host loop has a zero
* near 1.6 MHz.
.subckt host_ldo PVIN CTRL OUT SENSE VSS dropout=0.4 gm=2m rout=500k host_imax=100u
* The rail limit that applies is the one in the direction of the drive.
Bgm PVIN CTRL I = {host_imax} * tanh({gm} * (V(SENSE) - {vdd} + {dropout}) / {host_imax})
+ * ((0.5 + 0.5 * tanh((V(SENSE) - {vdd} + {dropout}) / 1m)) * (0.5 + 0.5 * tanh((V(PVIN) - V(CTRL) - 0.05) / 0.02))
+ + (0.5 - 0.5 * tanh((V(SENSE) - {vdd} + {dropout}) / 1m)) * (0.5 + 0.5 * tanh((V(CTRL) - 0.05) / 0.02)))
Vmid mid VSS 1.1
Rout CTRL mid {rout}
Cout OUT cesr 1n
Resr cesr VSS 100
.ends

* The macro in its chip environment. Its VSS is brought out as VSSD so that a
* bench reads the detector current through its own 0 V source.
.subckt nowel_env PVIN VSSD OUT PD FLAG_VALID FLAG dropout=0.4 host_imax=100u
xrefs PVIN 0 vref ibias bench_refs
xhost PVIN ctrl OUT OUT 0 host_ldo dropout={dropout} host_imax={host_imax}
xdut PVIN VSSD ctrl OUT vref ibias PD FLAG_VALID FLAG nowel
.ends

* FLAG_VALID from a kit inverter, for benches that run awake. It rises 0.5 us
* after the start, as the sequencer would raise it. While it is low the FLAG
* loop through finger 13 is open, so the operating point has one solution. With
* FLAG_VALID high from the start, Newton settled on the loop's balance point
* (FLAG_RAW and FLAGB half-way) or fell back to a transient operating point.
.subckt valid_high PVIN FLAG_VALID
Vdrive drive_src 0 PWL(0 {vdd} 0.5u {vdd} 0.502u 0)
Rdrive drive_src drive 1k
XMVP FLAG_VALID drive PVIN PVIN sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMVN FLAG_VALID drive 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
