* Talrin start-up from a supply ramp, code 32

.param ramp=20n
.csparam supply={vdd}
.include $ROOT/benches/fixture.spice

* supply, reference and code 32 rise together, with no initial condition
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCTRL ctrl_source 0 pwl(0 0 {ramp} 0.85)
IREF iref_source 0 pwl(0 0 {ramp} 8u)
VRST rst_n 0 pwl(0 0 {ramp+1n} 0 {ramp+1.05n} {vdd})
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 0
ET5 trim5_source 0 vdd 0 1

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
tran 20p 300n uic
wrdata osc.txt v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
echo vdd = $&supply > osc.params
echo ramp_end = 2e-8 >> osc.params
rusage time
.endc
.end
