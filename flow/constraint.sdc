# Constraints of trim_search, 1 MHz on dvdd
current_design trim_search

# clock
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# inputs
# en, cmp and bias_ok are asynchronous, and each meets a two-flop synchroniser
# (en also clears the logic at once). We give them the budget that a
# microcontroller integrator expects of a peripheral input on a 1 MHz clock,
# which is settled within a fifth of the period and free to change right after
# the edge.
set inputs [get_ports {en cmp bias_ok}]
set_input_delay -clock clk -max 200 $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs
# cal, rst, ready and code drive the level shifters into the analog part,
# which samples none of them, so the shifters and their wiring get a fifth
# of the period. The load of 10 fF is one shifter input and its wire.
set outputs [all_outputs]
set_output_delay -clock clk -max 200 $outputs
set_output_delay -clock clk -min 0 $outputs

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
