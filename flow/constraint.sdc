# Decoder timing, 100 MHz

current_design temra_decoder

create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay 2.0 -clock clk [get_ports {code[*] en mute rst_n}]
set_output_delay 2.0 -clock clk [get_ports {rot[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {code[*] en mute rst_n}]
set_load 0.02 [get_ports {rot[*]}]

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
