# CLOCKS
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# clk_div is 50 MHz in lock, but the band search counts it at up to about 105 MHz, so it is timed at 125 MHz
create_clock -name clk_div -period 8.0 [get_ports clk_div]

# The only crossing is the Gray count of divider edges, sampled on the falling edge of clk_ref. Its bits
# must land within one clk_div period of each other, so the path is bounded rather than cut.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -from [get_clocks clk_ref] -to [get_clocks clk_div]

# ASYNCHRONOUS INPUTS
# rst_n only clears the two reset synchronisers, and the flags and the channel word enter through
# their own synchronisers, so none of them has a timed path
set_false_path -from [get_ports rst_n]
set_false_path -from [get_ports {amp_ok phase_ok vctrl_low vctrl_high vreg_ok}]
set_false_path -from [get_ports channel*]

# REGISTER BUS
# The write port is sampled on the rising edge of clk_ref with no synchroniser, so it is timed as a
# synchronous bus that takes half the period outside. reg_rdata is combinational from reg_addr and
# shares the output budget below.
set bus_inputs [get_ports {reg_write reg_addr* reg_wdata*}]
set_input_delay -clock clk_ref -max 10.0 $bus_inputs
set_input_delay -clock clk_ref -min 1.0 $bus_inputs

# OUTPUTS
set_output_delay -clock clk_ref -max 5.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
