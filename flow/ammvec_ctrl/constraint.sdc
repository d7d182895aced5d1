# ammvec_ctrl constraints for the OpenROAD flow

set period 3.0
set input_max 1.0
set input_min 0.2
set output_max 1.0
set output_min 0.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.01 [all_outputs]

# Hold every slew to 0.3 ns. The reset flops' removal time at the slow corner grows with the slew
# on RESET_B, and the flow's hold repair does not buffer the reset net.
set_max_transition 0.3 [current_design]

# port budgets
# Once the tree is built (::clock_tree_built), the budgets count from the register nearest the
# mean clock arrival, so the parent sees the block as if its tree were balanced to these registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $input_max $inputs
set_input_delay {*}$outside -min $input_min $inputs
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min $output_min [all_outputs]
