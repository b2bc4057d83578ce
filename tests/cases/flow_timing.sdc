###############################################################################
# Created by write_sdc
###############################################################################
current_design rx_logic
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk320 -period 3.1250 [get_ports {clk320}]
set_clock_uncertainty -setup 0.1000 clk320
set_clock_uncertainty -hold 0.0500 clk320
set_propagated_clock [get_clocks {clk320}]
set_input_delay 1.6000 -clock [get_clocks {clk320}] -min -add_delay [get_ports {data_in[0]}]
set_load -pin_load 0.0100 [get_ports {en}]
set_load -pin_load 0.0100 [get_ports {ready}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
