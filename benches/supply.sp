* Talrin supply pushing at code 32

.include $ROOT/benches/fixture.spice

* the bench's supply steps, so the flop and trim pins follow it
VDD vdd 0 1.2
IREF iref_source 0 8u
VCTRL ctrl_source 0 0.85
VRST rst_n 0 pwl(0 0 1n 0 1.05n 1.08)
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
save v(clk)
let level = 1.08
foreach name 1p08 1p20 1p32
  alter vdd dc = $&level
  alter vflop dc = $&level
  tran 20p 60n
  wrdata supply_{$name}.txt v(clk)
  let level = level + 0.12
end
echo skip = 3e-9 > supply.params
rusage time
.endc
.end
