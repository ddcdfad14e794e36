* Talrin summed current for 400 MHz, ring with its bias and tracking sink

.csparam supply={vdd}
.include $ROOT/cells/talrin_bias.spice
.include $ROOT/cells/talrin_track.spice
.include $ROOT/cells/talrin_ring.spice
.include $ROOT/cells/talrin_stage.spice
.include $ROOT/cells/talrin_buffer.spice

* summed current from an ideal bench source, the buffer and flop as load
VDD vdd 0 {vdd}
ISUM vdd isum 10u
XBIAS vdd 0 isum vbn vbp talrin_bias
XTRACK vdd 0 isum talrin_track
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

* step the summed current down from 40 uA until the ring falls below 400 MHz;
* stepping down keeps every run well above the current where the ring stops
let current = 40
while found = 0
  alter isum dc = $&current*1e-6
  tran 20p 40n 0 10p
  meas tran first when v(clk)=half rise=4
  meas tran last when v(clk)=half rise=12
  let frequency = 8/(last-first)/1e6
  echo spread at $&current uA: $&frequency MHz
  if frequency < 400
    let slope_mhz_per_ua = (above_mhz - frequency)/(above_ua - current)
    let i400_ua = current + (400 - frequency)/slope_mhz_per_ua
    let found = 1
  end
  let above_ua = current
  let above_mhz = frequency
  let current = current - 2
end
let mhz_per_ua = 400/i400_ua
echo i400_ua = $&i400_ua
echo mhz_per_ua = $&mhz_per_ua
echo slope_mhz_per_ua = $&slope_mhz_per_ua
rusage time
.endc
.end
