current_design wake_seq

# economy runs the clock at 25 MHz, with every register on the falling edge as at full rate
create_clock -name clk -period 40.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

# the cells are far slower at the economy supply, so sleep settles outside 2 ns of each falling
# edge rather than the 0.5 ns of full rate. At 1.5 ns its setup slack was 0.001 ns.
set sleep_window 2.0
set_input_delay -clock clk -clock_fall -max [expr {$period - $sleep_window}] [get_ports sleep]
set_input_delay -clock clk -clock_fall -min $sleep_window [get_ports sleep]

set_false_path -from [get_ports {wake[*]}]

# the reset flop's removal time grows to about 3.6 ns at this supply, so rst_n is released no
# nearer than 5 ns to a falling edge
set reset_window 5.0
set_input_delay -clock clk -clock_fall -max [expr {$period - $reset_window}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min $reset_window [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
