###############################################################################
# Created by write_sdc
###############################################################################
current_design talrin_freqcount
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_vco -period 1.0000 [get_ports {clk_vco}]
set_propagated_clock [get_clocks {clk_vco}]
create_clock -name ref_clk -period 40.0000 [get_ports {ref_clk}]
set_propagated_clock [get_clocks {ref_clk}]
create_generated_clock -name clk_div -source [get_ports {clk_vco}] -divide_by 2 [get_pins {divider.clk_div$_DFF_PN0_/Q}]
set_propagated_clock [get_clocks {clk_div}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {ref_clk}]\
 -group [list [get_clocks {clk_div}]\
           [get_clocks {clk_vco}]]
set_input_delay 8.0000 -clock [get_clocks {ref_clk}] -add_delay [get_ports {start}]
set_output_delay 8.0000 -clock [get_clocks {ref_clk}] -add_delay [get_ports {done}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0100 [get_ports {done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {start}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
