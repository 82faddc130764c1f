current_design kw_manchester

set period 1000.0
create_clock -name clk -period $period [get_ports clk]

# port environment
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets count from the mean clock arrival at the registers once the
# tree is built, and from the clock port before it
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the host logic on clk is given a fifth of the period on each side of the
# decoder, and a minimum of 0 stands for a neighbouring register with no
# delay of its own, the worst case for hold
set budget [expr {0.2 * $period}]

# rst_n asserts at any time, but its release must meet recovery and removal
# at every register, so it is timed as an input from the host's clk domain
set_input_delay {*}$outside -max $budget [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

set_output_delay {*}$outside -max $budget [get_ports {data valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {data valid}]

# wake has no phase relation to clk and enters a two-flop synchroniser, so
# its hold check is dropped and its path to the first stage is held to a
# twentieth of the period, which keeps the edge the bit timer counts from
# within one clock
set_input_delay {*}$outside 0.0 [get_ports wake]
set_max_delay -ignore_clock_latency -from [get_ports wake] [expr {0.05 * $period}]
set_false_path -hold -from [get_ports wake]
