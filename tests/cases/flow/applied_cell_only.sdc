# Created by write_sdc
create_clock -name clk_vco -period 1.0000 [get_ports {clk_vco}]
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_delay -late 1.0500
