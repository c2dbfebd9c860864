create_clock -name clk_ref -period 20.0000 [get_ports {clk_ref}]
create_clock -name clk_div -period 6.0000 [get_ports {clk_div}]
set_timing_derate -early 0.9500
