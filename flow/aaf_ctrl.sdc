# aaf_ctrl constraints, 50 MHz

set period 20.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# post_cts.tcl sources this file again once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Each output drives one level shifter, whose input sees about 6 um2 of thick-oxide
# gate (some 30 fF). We add 20 fF for the wire to the analog top. trimmed leaves the
# filter as a pin and gets the same load.
set_load 0.05 [all_outputs]

# Clear inputs
# rst_n clears every flop at once, and test clears the sequencer while no trim runs. On the
# release only the first flop of a synchroniser can have at D a value other than the one that the
# clear gave it, so the release needs no recovery timing. We keep a bound of one period so that
# the path is not left untimed.
set clear_ports [get_ports {rst_n test}]
set_input_delay 0.0 -clock clk $clear_ports
set_max_delay $period -ignore_clock_latency -from $clear_ports
set_false_path -hold -from $clear_ports

# cal and the down-shifted oscillation osc are asynchronous and each enters through two flops, so
# their paths are only bounded.
set async_ports [get_ports {cal osc}]
set_input_delay 0.0 -clock clk $async_ports
set_max_delay $period -ignore_clock_latency -from $async_ports
set_false_path -hold -from $async_ports

# bw is a static band setting that changes only while the filter is idle, so its decode into
# sel_a and sel_b and its selection of the code have no hold check and only have to settle within
# a period.
set band_ports [get_ports {bw[*]}]
set_input_delay 0.0 -clock clk $band_ports
set_max_delay $period -ignore_clock_latency -from $band_ports
set_false_path -hold -from $band_ports

# Outputs
# Nothing behind the level shifters samples these, so they only have to settle
# within the cycle. 4 ns is kept for the level shifter and its wire.
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
