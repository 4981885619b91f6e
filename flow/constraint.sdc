# tune_ctrl at 20 MHz beside the analog blocks
current_design tune_ctrl

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# Jitter moves only the setup edge, so hold keeps a small margin for skew alone
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Read again after the tree is built, where the clock must stay propagated
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# better comes from the comparator's SR latch, which settles within 10 ns of the deciding rising
# edge and holds until well after it. manual, code_in and rst_n come from the radio's sequencer on
# the same clock. en is synchronised inside, so the same budget is only a bound on it.
set_input_delay -clock clk -max 10.0 $inputs
set_input_delay -clock clk -min 1.0 $inputs

# The bank switches and the detector and comparator enables are driven through the blocks' own
# input inverters, so 10 ns leaves the tank and the sampler most of each cycle.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
