* Talrin tuning at code 32

.csparam supply={vdd}
.include $ROOT/benches/fixture.spice

VDD vdd 0 {vdd}
IREF iref_source 0 8u
VCTRL ctrl_source 0 0.85
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})

* code 32
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 0
VT5 trim5_source 0 {vdd}

* kick one ring node off the symmetric point
.ic v(xdut.xcore.xring_n1)=0

.control
set wr_singlescale
set wr_vecnames
save v(clk) i(vdd)

* step the control voltage over the window
let control = 0.80
foreach level 0p80 0p85 0p90
  alter vctrl dc = $&control
  tran 20p 65n
  wrdata tune_{$level}.txt v(clk) i(vdd)
  let control = control + 0.05
end

* record the supply for the post-processor
echo vdd = $&supply > tune.params
echo skip = 3e-9 >> tune.params
rusage time
.endc
.end
