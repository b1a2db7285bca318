# towlna_seq on the tester clock
current_design towlna_seq

# tester clock, 10 MHz at most
set clk_period 100.0
create_clock -name tclk -period $clk_period [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets from the mean clock arrival at the registers
# The tester changes run and rst_n only while tclk is stopped, and the outputs go to the
# test mux, so a fifth of the period is ample on either side.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tclk]
set inputs [get_ports {rst_n run}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
