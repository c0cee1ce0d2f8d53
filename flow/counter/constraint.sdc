# counter at 100 MHz
current_design counter

# The platform's config.mk takes the synthesis target from a line that sets
# clk_period, so the name must stay as it is.
set clk_period 10.0
set io_delay [expr {$clk_period * 0.2}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.1 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

set_input_delay -max $io_delay -clock clk [get_ports rst_n]
set_input_delay -min 0.1 -clock clk [get_ports rst_n]
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# the tree exists once the flow sources this file again after CTS
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}
