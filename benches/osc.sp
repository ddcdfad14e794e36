* Talrin oscillation at code 32 and 0.85 V, from the operating point

* The start-up from a supply ramp is the core deck's (signoff/talrin_core.toml); this deck
* starts from the DC operating point with one ring node kicked, so the bias lines begin near
* their settled values and each mismatch sample settles in a fraction of the ramp's time
.csparam supply={vdd}
.include $ROOT/benches/fixture.spice

VDD vdd 0 {vdd}
VCTRL ctrl_source 0 0.85
IREF iref_source 0 8u
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 0
ET5 trim5_source 0 vdd 0 1

* kick one ring node off the symmetric point
.ic v(xdut.xcore.xring_n1)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
* The post takes the first two windows of eight periods that agree within 0.2 %. At tt_1p20V_27C,
* where the mismatch samples run, 75 ns held three windows, and 13 of 30 samples found no such pair
* in them (one with its last two 0.225 % apart); 90 ns had found one in every sample, and 100 ns
* holds four windows at every corner. Steps of 20 ps read
* the frequency within 0.14 % of steps of 10 ps (code 32 at tt_1p20V_27C). End 7 ps off the 20 ps
* grid: a stop time on it left a last step that collapsed, at ss_1p08V_100C and ff_1p08V_100C.
tran 20p 100.007n
wrdata osc.txt v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
echo vdd = $&supply > osc.params
echo ramp_end = 0 >> osc.params
rusage time
.endc
.end
