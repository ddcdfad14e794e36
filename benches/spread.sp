* Talrin ring and divider at the summed current for 400 MHz

.csparam supply={vdd}
.include $ROOT/cells/talrin_bias.spice
.include $ROOT/cells/talrin_divide.spice
.include $ROOT/cells/talrin_dac.spice
.include $ROOT/cells/talrin_ring.spice
.include $ROOT/cells/talrin_stage.spice
.include $ROOT/cells/talrin_buffer.spice

* summed current from an ideal bench source into the divider and the bias, with the buffer and
* flop as load; the DAC at code 0 sets the reference line that gates the divider, and its own output
* is held apart
VDD vdd 0 {vdd}
ISUM vdd isum 10u
IREF iref 0 8u
XDAC vdd 0 iref dac_out 0 0 0 0 0 0 talrin_dac
VDAC dac_out 0 0.5
XDIVIDE vdd 0 iref isum talrin_divide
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
let i400_ua = 0
let slope_mhz_per_ua = 0
let above_ua = 0
let above_mhz = 0
let found = 0
let broken = 0
let level = 1.08
let middle = 0.54
let f_1p08_mhz = 0
let f_1p20_mhz = 0
let f_1p32_mhz = 0

* step the summed current down from 40 uA until the ring falls below 400 MHz
let current = 40
* a failed meas leaves a vector as it was, so each starts from a value that marks the failure
while found = 0
  alter isum dc = $&current*1e-6
  tran 20p 40n 0 10p
  let first = -1
  let last = -1
  meas tran first when v(clk)=half rise=4
  meas tran last when v(clk)=half rise=12
  if last <= first
    echo spread: under 12 rising edges at $&current uA
    let broken = 1
    break
  end
  let frequency = 8/(last-first)/1e6
  echo spread at $&current uA: $&frequency MHz
  if current <= 1
    echo spread: still above 400 MHz at 1 uA
    let broken = 1
    break
  end
  if frequency < 400
    let slope_mhz_per_ua = (above_mhz - frequency)/(above_ua - current)
    let i400_ua = current + (400 - frequency)/slope_mhz_per_ua
    let found = 1
  end
  let above_ua = current
  let above_mhz = frequency
  let current = current - 1
end

* figures only from whole windows
if broken = 0
  * elasticity: local slope over the average frequency per microamp
  let mhz_per_ua = 400/i400_ua
  let elasticity = slope_mhz_per_ua/mhz_per_ua
  echo i400_ua = $&i400_ua
  echo mhz_per_ua = $&mhz_per_ua
  echo slope_mhz_per_ua = $&slope_mhz_per_ua
  echo elasticity = $&elasticity

  * step the supply at that current; a positive pushing means the ring speeds up with supply
  alter isum dc = $&i400_ua*1e-6
  foreach name 1p08 1p20 1p32
    alter vdd dc = $&level
    alter vflop dc = $&level
    tran 20p 40n 0 10p
    let middle = level/2
    let first = -1
    let last = -1
    meas tran first when v(clk)=middle rise=4
    meas tran last when v(clk)=middle rise=12
    if last <= first
      echo spread: under 12 rising edges at $&level V
      let broken = 1
    else
      let f_{$name}_mhz = 8/(last-first)/1e6
    end
    let level = level + 0.12
  end
  if broken = 0
    let pushing_fixed_pct = 100*(f_1p32_mhz - f_1p08_mhz)/f_1p20_mhz
    echo f_1p08_fixed_mhz = $&f_1p08_mhz
    echo f_1p20_fixed_mhz = $&f_1p20_mhz
    echo f_1p32_fixed_mhz = $&f_1p32_mhz
    echo pushing_fixed_pct = $&pushing_fixed_pct
  end
end
rusage time
.endc
.end
