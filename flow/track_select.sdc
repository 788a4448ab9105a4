current_design track_select

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ASYNCHRONOUS INPUTS
# The channel outputs and the reset enter through two-flop synchronisers, so no input path is timed.
set_false_path -from [get_ports {rst_n out_m1 out_m2 out_inc}]

# OUTPUTS
set_output_delay [expr 0.2 * $clk_period] -clock clk [all_outputs]
