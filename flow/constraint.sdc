current_design taurx_cal

# 10 MHz calibration clock
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty 0.5 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay 5 -clock clk [get_ports {en sa_out[*]}]
set_output_delay 5 -clock clk [get_ports {trim[*] agc_trim[*] sa_clk cal cal_done}]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
