# nowel_seq timing at 2 MHz

source /opt/signoff/sdc.tcl

current_design nowel_seq

# Clock
set period 500.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# pd and rst_n come from the host without a relation to clk. A fifth of the period is
# given to the host for each input and to the core for flag_valid. The budgets count from
# the mean clock arrival at the registers once the tree is built, so the reset inputs do
# not collect hold buffers for the tree's latency.
set outside [at_mean_arrival clk]
set inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
