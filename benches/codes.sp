* Talrin frequency over a run of codes

* talrin.codes_bench runs this deck once for each run of 16 codes, so that no ngspice process
* passes 15 minutes on the extracted core; it sets first_code and last_code in place of the line below
.param first_code=0 last_code=15
.csparam supply={vdd}
.csparam first_code={first_code}
.csparam last_code={last_code}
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
let code = first_code
while code <= last_code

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

  * run and keep the buffered clock; the slowest code, code 0 at ss_1p08V_0C, runs near 290 MHz,
  * and 40 ns hold eight periods after the kick down to 216 MHz; every code takes the same window
  * so that neighbours are measured at the same time after the kick
  tran 20p 40n
  if code < 10
    set file = code_0{$&code}.txt
  else
    set file = code_{$&code}.txt
  end
  wrdata $file v(clk)
  let code = code + 1
end
rusage time
.endc
.end
