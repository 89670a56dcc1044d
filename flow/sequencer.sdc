current_design sequencer

# clock
create_clock -name clk -period 100 [get_ports clk]

# drivers and loads
# clk arrives through the clocking block's sg13g2_buf_4, and run fans out to the lgcp gate,
# eight chain resets and sixteen parking gates
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.05 [get_ports {bias_en int_rst valid}]
set_load 0.1 [get_ports run]

# port budgets
# The lgcp gate samples run on the clock ahead of the sequencer's buffer, so a zero minimum
# output delay covers its hold time.
set_input_delay -clock clk -max 10 [get_ports pd]
set_input_delay -clock clk -min 0 [get_ports pd]
set_output_delay -clock clk -max 10 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# pd clears every register directly with the clock already stopped, and its release passes a two-stage synchronizer
set_false_path -from [get_ports pd]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
