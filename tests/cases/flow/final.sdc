current_design rx_logic
create_clock -name clk_byte -period 2.5000 [get_ports {clk_byte}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
