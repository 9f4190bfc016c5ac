create_clock -name clk -period 5 [get_ports clk]

# faster than the pixel can rearm
create_clock -name pulse -period 5 [get_ports pulse]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# clk and pulse are unrelated. The gray count and pulse reach clk through two-flop
# synchronisers, and the counter clear ends before the first pull, so each crossing
# keeps a one-period bound and no hold check.
set_max_delay 5 -ignore_clock_latency -from [get_clocks pulse] -to [get_clocks clk]
set_max_delay 5 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks pulse]
set_false_path -hold -from [get_clocks pulse] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks pulse]

# test and rst_n come from the tester with no relation to clk. test enters a two-flop
# synchroniser, and rst_n is released with test low, when only the timer and the
# synchronisers move. Both keep a one-period bound and no hold or removal check.
set_input_delay -max 1.0 -clock clk [get_ports {test rst_n}]
set_input_delay -min 0.0 -clock clk [get_ports {test rst_n}]
set_false_path -hold -from [get_ports {test rst_n}]

set_output_delay -max 1.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
