# Talrin counter constraints

current_design talrin_freqcount

# clocks
# The platform takes the synthesis target from the first 'set clk_period' line, so the VCO period is set here by that name.
set clk_period 1.0
set ref_period 40.0
create_clock -name clk_vco -period $clk_period [get_ports clk_vco]
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]

# The counter clock sits on the divider flop's Q pin, named as Yosys names the register,
# so a renamed register stops read_sdc rather than leaving the counter untimed.
create_generated_clock -name clk_div -source [get_ports clk_vco] -divide_by 2 [get_pins {divider.clk_div$_DFF_PN0_/Q}]

# The reference and VCO clocks are asynchronous. Start and window cross through two-flop synchronisers,
# the clear is released by one on clk_div, and the count is captured SETTLE reference periods after the window closes.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks {clk_vco clk_div}]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports on the reference clock
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]
set_input_delay [expr {0.2 * $ref_period}] -clock ref_clk [get_ports {start rst_n}]
set_output_delay [expr {0.2 * $ref_period}] -clock ref_clk [all_outputs]
