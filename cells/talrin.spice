* Talrin VCO macro

.include talrin_core.spice
.include talrin_buffer.spice

.subckt talrin vdd vss vctrl iref trim0 trim1 trim2 trim3 trim4 trim5 clk_out
Xcore vdd vss vctrl iref trim0 trim1 trim2 trim3 trim4 trim5 ring_out talrin_core
Xbuffer vdd vss ring_out clk_out talrin_buffer
.ends talrin
