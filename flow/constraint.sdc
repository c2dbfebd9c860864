current_design sapsyn_ctrl

create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_div -period 6.0 [get_ports clk_div]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.010 [all_outputs]

# register port, from a bus master on clk_ref that keeps 60 % of the period
set apb_inputs [get_ports {paddr[*] psel penable pwrite pwdata[*]}]
set_input_delay -clock clk_ref -max 8.0 $apb_inputs
set_input_delay -clock clk_ref -min 1.0 $apb_inputs
set_output_delay -clock clk_ref -max 8.0 [get_ports {prdata[*] pready}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {prdata[*] pready}]

# analog controls and status, taken by the analog blocks or software many cycles later
set ref_outputs [get_ports {band[*] trim[*] park park_sel[*] en_bias en_vco en_out locked lol cal_fail cfg_err}]
set_output_delay -clock clk_ref -max 8.0 $ref_outputs
set_output_delay -clock clk_ref -min 0.0 $ref_outputs

# the divider takes ratio on its next output edge, at least four oscillator periods (6.67 ns at N = 12)
# after clk_div, so ratio must settle 5.0 ns after clk_div and leave 1.67 ns for the wire and the divider's setup
set_output_delay -clock clk_div -max 1.0 [get_ports {ratio[*]}]
set_output_delay -clock clk_div -min 0.0 [get_ports {ratio[*]}]

# reset asserts asynchronously and is released through each domain's own reset synchroniser
set_false_path -from [get_ports rst_n]
# detector monitors are asynchronous pulses, taken by falling-edge flops ahead of a two-flop synchroniser
set_false_path -from [get_ports {upm dnm}]

# words to clk_div stay still from their toggle request until two synchroniser stages later, so they keep only a bound
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
# the acknowledgement and the Gray edge count reach clk_ref through two-flop synchronisers
set_max_delay 6.0 -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
