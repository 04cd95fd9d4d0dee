current_design encoder

# CLOCK
set period 10.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT DRIVERS AND LOADS
set comparator_inputs [get_ports {s c m t[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# RESET AND OUTPUTS
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# COMPARATOR INPUTS
# The comparators switch with no relation to clk and the first synchroniser
# stage absorbs any hold miss, so these ports keep a setup bound only.
set_input_delay -clock clk 0.0 $comparator_inputs
set_max_delay 5.0 -ignore_clock_latency -from $comparator_inputs
set_false_path -hold -from $comparator_inputs
