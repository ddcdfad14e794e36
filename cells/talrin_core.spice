* Talrin core

.include talrin_vi.spice
.include talrin_dac.spice
.include talrin_divide.spice
.include talrin_bias.spice
.include talrin_stage.spice
.include talrin_ring.spice

.subckt talrin_core vdd vss vctrl iref trim0 trim1 trim2 trim3 trim4 trim5 ring_out
Xvi vdd vss vctrl iref isum talrin_vi
Xdac vdd vss iref isum trim0 trim1 trim2 trim3 trim4 trim5 talrin_dac
Xdivide vdd vss iref isum talrin_divide
Xbias vdd vss isum vbn vbp talrin_bias
Xring vdd vss vbn vbp ring_out talrin_ring
.ends talrin_core
