* Talrin ring and bias at fixed summed current

.csparam supply={vdd}
.include $ROOT/cells/talrin.spice

* summed current from an ideal bench source, the buffer and flop as load
VDD vdd 0 {vdd}
ISUM vdd isum 10u
XBIAS vdd 0 isum vbn vbp talrin_bias
XRING vdd 0 vbn vbp ring_out talrin_ring
XBUF vdd 0 ring_out clk talrin_buffer
VFLOP vdd_flop 0 {vdd}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
XFLOP div div_n clk div_n rst_n vdd_flop 0 sg13g2_dfrbp_1

* kick one ring node off the symmetric point
.ic v(xring.n1)=0

.control
save v(clk)
let half = supply/2

* keep the results in the constant plot, which outlives each run's own
let f_5u_mhz = 0
let f_10u_mhz = 0
let f_20u_mhz = 0
let f_1p08_fixed_mhz = 0
let f_1p20_fixed_mhz = 0
let f_1p32_fixed_mhz = 0

* step the summed current at the corner's supply; the 10 ps step cap keeps
* ngspice from stopping with 'timestep too small' at the final time point
alter isum dc = 5u
tran 20p 95n 0 10p
meas tran first when v(clk)=half rise=3
meas tran last when v(clk)=half rise=11
let f_5u_mhz = 8/(last-first)/1e6
alter isum dc = 10u
tran 20p 95n 0 10p
meas tran first when v(clk)=half rise=3
meas tran last when v(clk)=half rise=11
let f_10u_mhz = 8/(last-first)/1e6
alter isum dc = 20u
tran 20p 95n 0 10p
meas tran first when v(clk)=half rise=3
meas tran last when v(clk)=half rise=11
let f_20u_mhz = 8/(last-first)/1e6

* compare with proportion to the current
let proportion_low_pct = 100*(2*f_5u_mhz/f_10u_mhz - 1)
let proportion_high_pct = 100*(f_20u_mhz/(2*f_10u_mhz) - 1)
echo f_5u_mhz = $&f_5u_mhz
echo f_10u_mhz = $&f_10u_mhz
echo f_20u_mhz = $&f_20u_mhz
echo proportion_low_pct = $&proportion_low_pct
echo proportion_high_pct = $&proportion_high_pct

* step the supply at 10 uA
alter isum dc = 10u
alter vdd dc = 1.08
alter vflop dc = 1.08
tran 20p 95n 0 10p
meas tran first when v(clk)=0.54 rise=3
meas tran last when v(clk)=0.54 rise=11
let f_1p08_fixed_mhz = 8/(last-first)/1e6
alter vdd dc = 1.20
alter vflop dc = 1.20
tran 20p 95n 0 10p
meas tran first when v(clk)=0.60 rise=3
meas tran last when v(clk)=0.60 rise=11
let f_1p20_fixed_mhz = 8/(last-first)/1e6
alter vdd dc = 1.32
alter vflop dc = 1.32
tran 20p 95n 0 10p
meas tran first when v(clk)=0.66 rise=3
meas tran last when v(clk)=0.66 rise=11
let f_1p32_fixed_mhz = 8/(last-first)/1e6
let pushing_fixed_pct = 100*(f_1p32_fixed_mhz - f_1p08_fixed_mhz)/f_1p20_fixed_mhz
echo f_1p08_fixed_mhz = $&f_1p08_fixed_mhz
echo f_1p20_fixed_mhz = $&f_1p20_fixed_mhz
echo f_1p32_fixed_mhz = $&f_1p32_fixed_mhz
echo pushing_fixed_pct = $&pushing_fixed_pct
rusage time
.endc
.end
