* NOWEL wake-up sequencer: Icarus through d_cosim, with a kit-transistor output buffer

* The RTL runs from build/seq/nowel_seq.vvp (make seq). signoff replaces $ROOT by the
* project's root, since every run has its own folder. ngspice itself passes the path on
* unexpanded and in lower case, so a run by hand needs a link named $root to the project's
* root in its working folder.
.subckt nowel_seq_cosim CLK RST_N PD FLAG_VALID VDD VSS

* Input thresholds at VDD/2
Ehalf half VSS VDD VSS 0.5
Abridge_in [%vd(CLK half) %vd(RST_N half) %vd(PD half)] [clk_d rst_n_d pd_d] seq_in
.model seq_in adc_bridge in_low=0 in_high=0 rise_delay=100p fall_delay=100p

* Sequencer RTL
Aseq [clk_d rst_n_d pd_d] [flag_d] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/nowel_seq.vvp"] delay=300p

* Output at VDD levels
Abridge_out [flag_d] [%vd(flag_unit VSS)] seq_out
.model seq_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p
Bdrive flag_drive VSS V = V(VDD, VSS) * V(flag_unit, VSS)

* Output buffer
XMN1 flag_b flag_drive VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 flag_b flag_drive VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN2 FLAG_VALID flag_b VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 FLAG_VALID flag_b VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends
