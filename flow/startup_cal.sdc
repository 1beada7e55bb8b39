# startup_cal at the 5.12 MHz sample clock
set period 195.3125
create_clock -name clk -period $period [get_ports clk]

# 5 % derate on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# dout changes 3 to 20 ns after the rising edge and is sampled on the falling one
set_input_delay -clock clk -max 20 [get_ports dout]
set_input_delay -clock clk -min 3 [get_ports dout]

# trim and cal go to swdrive's gates and must settle before the next rising edge
set_output_delay -clock clk -max 10 [get_ports {trim[*] cal done}]
set_output_delay -clock clk -min 0 [get_ports {trim[*] cal done}]
set_load 0.01 [get_ports {trim[*] cal done}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {dout rst_n}]

# rst_n is asynchronous and released through the two-flop synchroniser, so it keeps a
# bound on its delay but no hold check
set_max_delay 20 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
