current_design pr_tmctl
source /opt/signoff/sdc.tcl

# clock
create_clock -name clk -period 20 [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the mean clock arrival
set outside [at_mean_arrival clk]

# asynchronous inputs
# mode_req and rst_n come from the tester with no relation to clk and each lands on a two-flop
# synchroniser, so only the wire up to its first stage is bounded (5 ns) and hold is not checked
set async_inputs [get_ports {mode_req[*] rst_n}]
set_input_delay {*}$outside 0 $async_inputs
set_max_delay -ignore_clock_latency 5 -from $async_inputs
set_false_path -hold -from $async_inputs

# outputs
# TM_NOFF and TM_POFF switch tail currents that settle in microseconds and are sampled by no
# clock, so half a period after the mean clock arrival is an honest budget
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
