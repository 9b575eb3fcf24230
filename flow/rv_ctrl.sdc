# rv_ctrl at 100 MHz
set period 10.0
create_clock -name clk -period $period [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# host drivers and pin loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {EN RST_N CMP}]
set_load 0.005 [all_outputs]

# EN, RST_N and CMP are asynchronous. EN reaches the flops through the clock gate's latch and the reset
# synchroniser, RST_N through asynchronous clears, CMP through its synchronisers. They keep a bound of one
# period and no hold check.
set asynchronous [get_ports {EN RST_N CMP}]
set_input_delay 0 -clock clk $asynchronous
set_max_delay $period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# CODE, VALID and OVR go to the host's CLK domain, the controls to the level shifters
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]
