current_design alyon_ctrl

# pll reference, 100 mhz
create_clock -name clk_ref -period 10.0 [get_ports clk_ref]
set_clock_uncertainty -setup 0.2 [get_clocks clk_ref]
set_clock_uncertainty -hold 0.05 [get_clocks clk_ref]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_ref]
}

# 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.02 [all_outputs]

# fanout limit; the kit's liberty gives none
set_max_fanout 10 [current_design]

# en_req, sleep_req, band_req and rst_n are asynchronous: the synchronisers
# take the requests, and reset release moves only their first stages
set async_in [get_ports {rst_n en_req sleep_req band_req[*]}]
set_input_delay 0.0 -clock clk_ref $async_in
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# pd en b1 b0 to the vco, ready to the pll's logic on clk_ref
set_output_delay -max 2.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
