* Talrin count window on the transistors

* talrin.count_bench compiles the counter into counter.vvp beside this deck before it runs
.csparam supply={vdd}
.include $ROOT/benches/fixture.spice

VDD vdd 0 {vdd}
IREF iref_source 0 8u
VCTRL ctrl_source 0 0.85
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 0
ET5 trim5_source 0 vdd 0 1

* reference clock and start, each behind 1 kOhm with 100 ps edges
* talrin.count_bench sets the reference's edges and the run's length in place of the next three lines. Only
* the 16 periods of the window run at 25 MHz. The sequence before the window and the hold after it run at
* 50 MHz, so that the window opens soon after the ring has settled and the count is read soon after it closes.
VREFCLK ref_source 0 pwl(0 0 10n 0 10.1n {vdd} 30n {vdd} 30.1n 0)
.param stop=100n
.csparam stop={stop}
RREFCLK ref_source ref_clk 1k
CREFCLK ref_clk 0 5f
VSTART start_source 0 pwl(0 0 6n 0 6.1n {vdd})
RSTART start_source start 1k
CSTART start 0 5f

* counter on the divide-by-two flop's output; one threshold at half the supply, because an
* unknown state between two thresholds reads as a second rising edge in the Verilog
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model counter d_cosim simulation="ivlng" sim_args=["counter.vvp"] delay=1p
ALOGIC [div ref_clk rst_n start] [div_d ref_d rst_d start_d] to_logic
ACOUNT [div_d ref_d rst_d start_d] [c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] null counter
AREAD [c8_d c7_d c6_d c5_d c4_d c3_d c2_d c1_d c0_d done_d] [c8 c7 c6 c5 c4 c3 c2 c1 c0 done] to_analog

* kick one ring node off the symmetric point
.ic v(xdut.xcore.xring_n1)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(ref_clk) v(start) v(done) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20p $&stop
wrdata count.txt v(clk) v(ref_clk) v(start) v(done) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
rusage time
.endc
.end
