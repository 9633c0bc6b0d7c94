current_design pll_ctrl

# Clocks
set ref_period 20.0
set count_period 5.0
set io_fraction 0.2

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name cnt_ck -period $count_period [get_ports cnt_ck]

# Ports
set ref_inputs [get_ports {rst_n addr* wdata* wr}]
set ref_outputs [all_outputs]

set_input_delay [expr {$ref_period * $io_fraction}] -clock ref_clk $ref_inputs
set_input_delay [expr {$count_period * $io_fraction}] -clock cnt_ck [get_ports {cnt_lsb*}]
set_output_delay [expr {$ref_period * $io_fraction}] -clock ref_clk $ref_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The reset goes through its two-register synchroniser, so it keeps a bound of one ref_clk period
# and no removal check.
set_max_delay $ref_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Counter crossing
# The ref_clk registers read the count (counter and cnt_lsb) four ref_clk cycles after the gate
# closes, while cnt_ck is stopped, and this hold is the crossing's only synchroniser. The paths
# keep a bound of one ref_clk period for the count to settle, and no hold check.
set_max_delay $ref_period -ignore_clock_latency -from [get_clocks cnt_ck] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks cnt_ck] -to [get_clocks ref_clk]

# The counter clear is asynchronous and only changes while cnt_ck is stopped, so it is bound to one
# cnt_ck period and has no removal check.
set_max_delay $count_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks cnt_ck]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks cnt_ck]
