# orit_pair at 1 MHz
current_design orit_pair

set clk_period 1000.0
set io_fraction 0.2

# clk is bit 0 of the input vector
create_clock -name clk -period $clk_period [get_ports {inputs[0]}]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
