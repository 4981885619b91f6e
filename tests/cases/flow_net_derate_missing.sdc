###############################################################################
# Created by write_sdc
###############################################################################
current_design tune_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_input_delay 1.0000 -clock [get_clocks {clk}] -min -add_delay [get_ports {better}]
set_input_delay 10.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {better}]
set_timing_derate -early 0.9700
set_timing_derate -late 1.0500 -cell_delay
