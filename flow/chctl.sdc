# chctl constraints, read by the flow and by flow/chctl_sta.tcl

# clocks
# The serial gain interface runs at 50 MHz, a rate that an analog chip's
# configuration bus reaches with room to spare.
create_clock -name gain_clk -period 20 [get_ports gain_clk]

# trig clocks the hit latch only. The comparator's pulses are at least 10 ns
# long, so trig is timed as a 50 MHz clock with a 10 ns high phase.
create_clock -name trig -period 20 -waveform {0 10} [get_ports trig]

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.15 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# serial interface
# Inputs change between 0.5 and 5 ns after gain_clk. gain_q keeps that window
# at the next channel's gain_d, so channels can be chained on one gain_clk.
set control_inputs [get_ports {gain_d gain_load rst_n hit_clr}]
set_input_delay -clock gain_clk -max 5 $control_inputs
set_input_delay -clock gain_clk -min 0.5 $control_inputs
set_output_delay -clock gain_clk -max 15 [get_ports gain_q]
set_output_delay -clock gain_clk -min -0.5 [get_ports gain_q]

# gain code lines settle within half a period
set_output_delay -clock gain_clk -max 10 [get_ports {g[*]}]
set_output_delay -clock gain_clk -min 0 [get_ports {g[*]}]

# hit is read by polling, well after trig
set_output_delay -clock trig -max 10 [get_ports hit]
set_output_delay -clock trig -min 0 [get_ports hit]

# crossings between gain_clk and trig
# blank, hit_clr and rst_n meet the hit latch asynchronously. Their paths are
# bounded to half a gain_clk period, input delay included, rather than cut,
# and carry no hold check.
set_max_delay 10 -ignore_clock_latency -from [get_clocks gain_clk] -to [get_clocks trig]
set_false_path -hold -from [get_clocks gain_clk] -to [get_clocks trig]
