current_design sinc3

# clkd from the modulator's output buffer, 2.048 MHz
set clk_period 488.28125
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]
set_input_transition 0.5 [get_ports {clk din rst_n}]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# din changes on the falling edge of clkd, half a period after the sampling edge, and reaches
# the pin up to 50 ns later through the comparator latch and the level shift
set_input_delay -clock clk -min [expr {$clk_period / 2}] [get_ports din]
set_input_delay -clock clk -max [expr {$clk_period / 2 + 50}] [get_ports din]

# a register on the same clock downstream, with setup 0.3 ns and hold 0.1 ns, whose clock
# arrives up to 1 ns earlier or 0.5 ns later than at the clk port
set_output_delay -clock clk -max 1.3 [all_outputs]
set_output_delay -clock clk -min -0.6 [all_outputs]
set_load 0.01 [all_outputs]

# rst_n is asynchronous to clk and only reaches the two-stage synchroniser, whose
# release to the filter is timed as recovery and removal
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
