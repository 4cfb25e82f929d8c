# Self-test sequencer constraints

set clk_period 1000.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs
# start, under and over are asynchronous and each enters a two-flop synchroniser, and rst_n
# is asserted asynchronously, so half a period stands in for their unknown arrival.
set asynchronous_inputs [get_ports {rst_n start under over}]
set_input_delay -clock clk -max [expr {0.5 * $clk_period}] $asynchronous_inputs
set_input_delay -clock clk -min 0.0 $asynchronous_inputs

# Outputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
