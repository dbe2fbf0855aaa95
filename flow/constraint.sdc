current_design cal_search

# ns and pF; at 1 MHz every budget is loose and only which inputs are asynchronous matters
set period 1000.0
create_clock -name clk -period $period [get_ports clk]
# bench clock jitter and skew
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# inputs from buf_2; each output drives one buffer at the analog blocks, about 20 fF with its wire
set in_ports [list [get_ports rst_n] [get_ports cmp] [get_ports tpulse] [get_ports force_en] [get_ports {force_code[*]}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $in_ports
set_load 0.02 [all_outputs]
set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# a fifth of the period outside, either side; force_en, force_code and tpulse reach the outputs
# combinationally in what is left
set_input_delay -max 200.0 -clock clk $in_ports
set_input_delay -min 0.0 -clock clk $in_ports
set_output_delay -max 200.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# no clock edge relates to these, so no hold or removal check: a release of rst_n shifts the
# timeline by one cycle at most, cmp and force_en pass two synchronising flops
set async_in [list [get_ports rst_n] [get_ports cmp] [get_ports force_en]]
set_false_path -hold -from $async_in
