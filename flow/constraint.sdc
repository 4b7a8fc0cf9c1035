current_design flaro_logic

# clk runs at 32.768 kHz (30.5 us), but the highest codes of a fast part reach about 70 kHz, and
# the stop register on the falling edge has half a period; 10 us covers both
create_clock -name clk -period 10000 [get_ports clk]
create_clock -name ref_clk -period 62.5 [get_ports ref_clk]
set_clock_groups -asynchronous -group {clk} -group {ref_clk}

# derate of 5 % on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins against the clock that samples them; en, por and search enter through synchronisers or
# as asynchronous sets and clears, and code_in reaches trim and ctrim without a register
set_input_delay 10 -clock ref_clk [get_ports {target[*]}]
set_false_path -from [get_ports {en por search code_in[*]}]
set_output_delay 10 -clock ref_clk [get_ports {trim[*] ctrim[*] done fail}]
set_output_delay 100 -clock clk [get_ports {run clk_1k clk_1hz}]
set_load 0.02 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
