* Talrin drawn core from a supply ramp, code 32, into the schematic buffer and the flop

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

* Run for 400 ns. The swing is read from the first two windows that agree within 0.2 %, which begin
* 130 to 190 ns into the run, at the frequency's peak; the frequency then falls by 15 to 25 % over the
* next microsecond while the input pair's filtered reference settles (signoff/pending).
* Cap the step at 50 ps: without a cap the extracted run stopped at its final time point with "timestep too small".
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
tran 20p 400n 0 50p uic
wrdata osc.txt v(clk) v(xdut.xcore.vbn) v(xdut.xcore.vbp) i(vdd)
echo vdd = $&supply > osc.params
echo ramp_end = 2e-8 >> osc.params
rusage time
.endc
.end
