current_design wake_seq

# every register of the sequencer is clocked on the falling edge (5 ns into the period), so
# register to register paths get the full 10 ns, inputs are timed to the falling edge and the
# outputs get the half cycle that ends at the rising edge
create_clock -name clk -period 10.0 [get_ports clk]
set period [get_property [get_clocks clk] period]

# sleep settles outside 0.5 ns of each falling edge (the architecture's port timing)
set_input_delay -clock clk -clock_fall -max [expr {$period - 0.5}] [get_ports sleep]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports sleep]

# wake is tied for each mode, and mode changes only while the macro is asleep, so wake is never
# timed
set_false_path -from [get_ports {wake[*]}]

# the slow corner's flops need over 1 ns of removal time, so the release of rst_n is timed
# against a window of 2 ns on either side of a falling edge
set_input_delay -clock clk -clock_fall -max [expr {$period - 2.0}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min 2.0 [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]

# ready must reach the clock-gate latch of the timing block before the next rising edge
set_output_delay -clock clk -max 1.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# 5% on every cell and net delay, at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
