current_design cal_ctrl

create_clock -name clk -period 30517.578 [get_ports clk]

# rst_n and en only reach the reset synchroniser, which retimes the release
set_false_path -from [get_ports {rst_n en}]

# cmpo is the comparator output, asynchronous to clk and resampled by a
# two-flop synchroniser; its path to data is a plain gate, not a timed path
set_false_path -from [get_ports cmpo]

# outputs
set_output_delay 0 -clock clk [get_ports {cal boost eq trim[*] cal_done}]
set_load 0.01 [all_outputs]

# the bench judges both corners with this derate, so repair against it too
set_timing_derate -early 0.95
set_timing_derate -late 1.05
