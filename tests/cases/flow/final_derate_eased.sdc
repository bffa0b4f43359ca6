###############################################################################
# Created by write_sdc
###############################################################################
current_design temra_decoder
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty 0.1000 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {code[0]}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -add_delay [get_ports {rot[0]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {rot[0]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {code[0]}]
set_timing_derate -early 1.0000
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
