###############################################################################
# Created by write_sdc
###############################################################################
current_design tunvik_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1280.0000 -waveform {0.0000 640.0000} [get_ports {clk}]
set_clock_uncertainty -setup 20.0000 clk
set_clock_uncertainty -hold 5.0000 clk
set_propagated_clock [get_clocks {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_load -pin_load 2.0000 [get_ports {ser_data[0]}]
