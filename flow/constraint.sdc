# servo_ctrl timing constraints

current_design servo_ctrl

# Clock
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Code inputs
set_input_delay -clock clk -max 10 [get_ports {code[*]}]
set_input_delay -clock clk -min 1 [get_ports {code[*]}]

# Reset
# The reset is released at any time, so its paths carry a bound instead of recovery and
# removal checks against the clock.
set_input_delay -clock clk 0 [get_ports rst_n]
set_max_delay 10 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Enable
# EN is asynchronous and reaches the outputs through gates alone, so it carries a bound like
# the reset's.
set_input_delay -clock clk 0 [get_ports en]
set_max_delay 10 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Driver outputs
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
