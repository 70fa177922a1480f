# column_ctrl constraints

# Clock at 25 MHz
create_clock -name clk -period 40 [get_ports clk]

# Derate cells and nets by 5 % each way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drivers, and outputs loaded by a level shifter and its wire
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port budgets of a fifth of the period, from the clock tree's mean arrival
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 8.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -max 8.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
