* Talrin ring ceiling with the starving gates at the rails

.csparam supply={vdd}
.include $ROOT/cells/talrin_stage.spice
.include $ROOT/cells/talrin_ring.spice
.include $ROOT/cells/talrin_buffer.spice

* starving gates fully on, buffer and divide-by-two flop as the load
VDD vdd 0 {vdd}
VBN vbn 0 {vdd}
VBP vbp 0 0
XRING vdd 0 vbn vbp ring_out talrin_ring
XBUF vdd 0 ring_out clk talrin_buffer
VFLOP vdd_flop 0 {vdd}
VRST rst_n 0 pwl(0 0 1n 0 1.05n {vdd})
XFLOP div div_n clk div_n rst_n vdd_flop 0 sg13g2_dfrbp_1

* kick one ring node off the symmetric point
.ic v(xring.n1)=0

.control
save v(clk)
tran 5p 30n 0 5p
let half = supply/2
meas tran first when v(clk)=half rise=3
meas tran last when v(clk)=half rise=11
let ceiling_mhz = 8/(last - first)/1e6
echo ceiling_mhz = $&ceiling_mhz
rusage time
.endc
.end
