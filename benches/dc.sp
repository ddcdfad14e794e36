* Talrin input stage and DAC at DC

.include $ROOT/cells/talrin_vi.spice
.include $ROOT/cells/talrin_dac.spice

.csparam supply={vdd}

* each output held near the NMOS master's gate voltage
VDD vdd 0 {vdd}
VCTRL vctrl 0 0.85
IREF iref 0 8u
XVI vdd 0 vctrl iref isum_vi talrin_vi
VVI isum_vi 0 0.55
XDAC vdd 0 iref isum_dac trim0 trim1 trim2 trim3 trim4 trim5 talrin_dac
VDAC isum_dac 0 0.55
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 0

.control

* keep the DC results in the constant plot, which outlives each operating point
let dac_0_ua = 0
let dac_31_ua = 0
let dac_32_ua = 0
let dac_63_ua = 0

* sweep the control voltage
dc vctrl 0.80 0.90 0.05
let current = i(vvi)*1e6
let vi_0p80_ua = current[0]
let vi_0p85_ua = current[1]
let vi_0p90_ua = current[2]
let vi_gm_low_ua_per_v = (vi_0p85_ua - vi_0p80_ua)/0.05
let vi_gm_high_ua_per_v = (vi_0p90_ua - vi_0p85_ua)/0.05
echo vi_0p80_ua = $&vi_0p80_ua
echo vi_0p85_ua = $&vi_0p85_ua
echo vi_0p90_ua = $&vi_0p90_ua
echo vi_gm_low_ua_per_v = $&vi_gm_low_ua_per_v
echo vi_gm_high_ua_per_v = $&vi_gm_high_ua_per_v

* code 0, then the carry from 31 to 32, then code 63
op
let dac_0_ua = i(vdac)*1e6
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vt4 dc = $&supply
op
let dac_31_ua = i(vdac)*1e6
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = $&supply
op
let dac_32_ua = i(vdac)*1e6
alter vt0 dc = $&supply
alter vt1 dc = $&supply
alter vt2 dc = $&supply
alter vt3 dc = $&supply
alter vt4 dc = $&supply
op
let dac_63_ua = i(vdac)*1e6
let dac_unit_ua = (dac_63_ua - dac_0_ua)/63
let dac_carry_units = (dac_32_ua - dac_31_ua)/dac_unit_ua
echo dac_0_ua = $&dac_0_ua
echo dac_63_ua = $&dac_63_ua
echo dac_unit_ua = $&dac_unit_ua
echo dac_carry_units = $&dac_carry_units
rusage time
.endc
.end
