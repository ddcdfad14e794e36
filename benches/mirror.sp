* Talrin starving current against the summed current

.include $ROOT/cells/talrin_bias.spice
.include $ROOT/cells/talrin_stage.spice

* count ratio of starving fingers to master fingers, both sides
.param ratio=3

* bias from an ideal summed current; one stage conducts through its NMOS side,
* the other through its PMOS side, each output held at half the supply
VDD vdd 0 {vdd}
ISUM vdd isum 10u
XBIAS vdd 0 isum vbn vbp talrin_bias
XN vdd 0 vbn vbp vdd out_n talrin_stage
XP vdd 0 vbn vbp 0 out_p talrin_stage
VOUTN out_n 0 {vdd/2}
VOUTP out_p 0 {vdd/2}

.control
dc isum 2.5u 20u 2.5u

* compare each side with the count ratio
let nominal = 3
let current = 2.5e-6*(vector(8) + 1)
let n_ratio = -i(voutn)/current
let p_ratio = i(voutp)/current
let n_err = 100*(n_ratio/nominal - 1)
let p_err = 100*(p_ratio/nominal - 1)
let n_low = vecmin(n_err)
let n_high = vecmax(n_err)
let p_low = vecmin(p_err)
let p_high = vecmax(p_err)
let worst = vecmax(abs(n_err))
let p_worst = vecmax(abs(p_err))
if p_worst > worst
  let worst = p_worst
end
echo n_err_low_pct = $&n_low
echo n_err_high_pct = $&n_high
echo p_err_low_pct = $&p_low
echo p_err_high_pct = $&p_high
echo mirror_err_pct = $&worst
rusage time
.endc
.end
