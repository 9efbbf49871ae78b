# Controller constraints

# Clock
# 10 MHz is the fastest clock of the channel. The name clk_period is the one the flow reads for ABC.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets
# Inputs arrive 5 to 20% of the period after the edge; outputs leave 20% for the level shifters.
set inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Drivers and loads
# Each output drives a level shifter's input pair at the end of a 100 um wire, about 15 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.015 [all_outputs]
