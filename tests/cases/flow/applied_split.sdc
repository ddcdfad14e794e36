# Created by write_sdc
set_timing_derate -cell_delay -early 0.9500
set_timing_derate -cell_check -early 0.9900
set_timing_derate -net_delay -early 0.9600
set_timing_derate -cell_delay -late 1.0500
set_timing_derate -net_delay -late -clock 1.0300
set_timing_derate -net_delay -late -data 1.0500
set_timing_derate -cell_delay -late 1.0100 [get_lib_cells {sg13g2_stdcell_slow_1p08V_125C/sg13g2_buf_8}]
