* Talrin input stage over the control window

.include $ROOT/cells/talrin.spice

* isum held near the NMOS master's gate voltage
VDD vdd 0 {vdd}
VSUM isum 0 0.45
VCTRL vctrl 0 0.85
XVI vdd 0 vctrl isum talrin_vi

.control
dc vctrl 0.80 0.90 0.05
let current = i(vsum)*1e6
let i_0p80_ua = current[0]
let i_0p85_ua = current[1]
let i_0p90_ua = current[2]
let gm_low_ua_per_v = (i_0p85_ua - i_0p80_ua)/0.05
let gm_high_ua_per_v = (i_0p90_ua - i_0p85_ua)/0.05
echo i_0p80_ua = $&i_0p80_ua
echo i_0p85_ua = $&i_0p85_ua
echo i_0p90_ua = $&i_0p90_ua
echo gm_low_ua_per_v = $&gm_low_ua_per_v
echo gm_high_ua_per_v = $&gm_high_ua_per_v
rusage time
.endc
.end
