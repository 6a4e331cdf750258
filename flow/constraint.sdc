# Self-test logic, test-mode timing
current_design selftest

# clocks
# tclk is the tester clock at 200 MHz.
create_clock -name tclk -period 5.0 [get_ports tclk]

# div_clk is div_out, tclk/8 (25 MHz) in test mode. In normal mode div_out runs at about 1.5 GHz,
# but arst_n = rst_n & test_en then holds every register in reset, so no path is timed at that rate.
create_clock -name div_clk -period 40.0 [get_ports div_clk]

# The window reaches the div_clk domain through a two-flop synchroniser, and the count is read in
# the tclk domain DRAIN periods after the window has closed, when it no longer moves. No path
# between the two clocks is timed.
set_clock_groups -name test_clocks -asynchronous -group tclk -group div_clk

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation, both corners
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# test_en and rst_n are quasi-static and reach only the clears of the two reset synchronisers.
# They are budgeted against tclk, so the clock groups leave the clear of the div_clk synchroniser
# untimed, which is right for an asynchronous clear.
set_input_delay -clock tclk -max 1.5 [get_ports {test_en rst_n}]
set_input_delay -clock tclk -min 0.5 [get_ports {test_en rst_n}]

# outputs, each to a buffer and a tester pad
set_load 0.01 [all_outputs]
set_output_delay -clock tclk -max 1.5 [all_outputs]
set_output_delay -clock tclk -min 0.0 [all_outputs]
