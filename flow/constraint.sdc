# ldo_sequencer at 1 MHz
current_design ldo_sequencer

set period 1000.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# ports
set inputs [list [get_ports rst_n] [get_ports tm_en] [get_ports win_hi] [get_ports win_lo]]
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# derate, early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
