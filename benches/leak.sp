* Talrin control-pin current

.include $ROOT/benches/fixture.spice

VDD vdd 0 {vdd}
IREF iref_source 0 8u
VCTRL ctrl_source 0 0.90
VRST rst_n 0 {vdd}
VT0 trim0_source 0 0
VT1 trim1_source 0 0
VT2 trim2_source 0 0
VT3 trim3_source 0 0
VT4 trim4_source 0 0
VT5 trim5_source 0 {vdd}

.control
op

* report the current into the pin, whichever way it flows
let ctrl = abs(i(vctrl))*1e12
echo ctrl_pa = $&ctrl
rusage time
.endc
.end
