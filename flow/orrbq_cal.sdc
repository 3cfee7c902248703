current_design orrbq_cal

# clocks
set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# osc runs near 64 kHz at the design point and faster at code 31 and the fast
# corner. 5 us (200 kHz) covers every case with margin.
create_clock -name osc -period 5000 [get_ports osc]

# the domains meet only through two-flop synchronisers and the count handshake
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks osc]

# ports
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [get_ports {rstn en}]
set_output_delay $io_delay -clock clk [get_ports {code[*] done osc_en kick}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
