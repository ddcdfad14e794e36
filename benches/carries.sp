* Talrin frequency across the DAC's major carries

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
VT5 trim5_source 0 0

* kick one ring node off the symmetric point
.ic v(xdut.xcore.xring_n1)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk)
let code = 0
foreach name 07 08 15 16 31 32 47 48
  let code = $name

  * drive the trim pins from the code's bits
  let level = supply*(code - 2*floor(code/2))
  alter vt0 dc = $&level
  let level = supply*(floor(code/2) - 2*floor(code/4))
  alter vt1 dc = $&level
  let level = supply*(floor(code/4) - 2*floor(code/8))
  alter vt2 dc = $&level
  let level = supply*(floor(code/8) - 2*floor(code/16))
  alter vt3 dc = $&level
  let level = supply*(floor(code/16) - 2*floor(code/32))
  alter vt4 dc = $&level
  let level = supply*floor(code/32)
  alter vt5 dc = $&level

  * run longer at the lowest carry, whose slowest samples run near 300 MHz
  if code < 10
    tran 20p 40n
  else
    tran 20p 32n
  end
  wrdata carry_{$name}.txt v(clk)
end

echo vdd = $&supply > carries.params
echo skip = 3e-9 >> carries.params
rusage time
.endc
.end
