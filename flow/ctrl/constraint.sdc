current_design fd_test_ctrl

# TEST CLOCK
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# TESTER INTERFACE
# The tester drives sen, sdi and rst_n from the test clock and samples the outputs on it.
set input_max_ns 5.0
set input_min_ns 1.0
set output_max_ns 5.0
set output_min_ns 0.0
set inputs [get_ports {sen sdi rst_n}]
set outputs [get_ports {sns_lo sns_rf bias_off rd_if ready}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set_input_delay -clock clk -max $input_max_ns $inputs
set_input_delay -clock clk -min $input_min_ns $inputs
set_output_delay -clock clk -max $output_max_ns $outputs
set_output_delay -clock clk -min $output_min_ns $outputs

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
