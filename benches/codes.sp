* Talrin frequency at one code, supply and control voltage

* talrin.codes_bench and talrin.supply_bench set the point and the run's length in place of the line below
.param code=0 level=1.2 control=0.85 stop=60n
.csparam level={level}
.csparam stop={stop}
.include $ROOT/benches/fixture.spice

VDD vdd 0 {level}
IREF iref_source 0 8u
VCTRL ctrl_source 0 {control}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {level})

* trim pins from the code's bits
VT0 trim0_source 0 {level*(code - 2*floor(code/2))}
VT1 trim1_source 0 {level*(floor(code/2) - 2*floor(code/4))}
VT2 trim2_source 0 {level*(floor(code/4) - 2*floor(code/8))}
VT3 trim3_source 0 {level*(floor(code/8) - 2*floor(code/16))}
VT4 trim4_source 0 {level*(floor(code/16) - 2*floor(code/32))}
VT5 trim5_source 0 {level*floor(code/32)}

* kick one ring node off the symmetric point
.ic v(xdut.xcore.xring_n1)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk)

* the fixture's flop supply follows the corner, so set it to this point's supply
alter vflop dc = $&level
tran 20p $&stop
wrdata clock.txt v(clk)
rusage time
.endc
.end
