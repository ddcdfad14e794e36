* Talrin tuning path bandwidth

.include $ROOT/cells/talrin_vi.spice
.include $ROOT/cells/talrin_dac.spice
.include $ROOT/cells/talrin_divide.spice
.include $ROOT/cells/talrin_bias.spice
.include $ROOT/cells/talrin_stage.spice

* reference sink behind the fixture's output impedance
VDD vdd 0 {vdd}
IREF iref_source 0 8u
RREFOUT iref_source 0 10meg
CREFOUT iref_source 0 0.5p
RREF iref iref_source 1k

* code 32
VT0 trim0 0 0
VT1 trim1 0 0
VT2 trim2 0 0
VT3 trim3 0 0
VT4 trim4 0 0
VT5 trim5 0 {vdd}

* control pin driven straight from the source, so its current is the pin's own
VCTRL vctrl 0 dc 0.85 ac 1

* summing node, and the current into the bias block through its own sense source
XVI vdd 0 vctrl iref isum talrin_vi
XDAC vdd 0 iref isum trim0 trim1 trim2 trim3 trim4 trim5 talrin_dac
XDIVIDE vdd 0 iref isum talrin_divide
VMASTER isum isum_master 0
XBIAS vdd 0 isum_master vbn vbp talrin_bias

* load both bias lines with the ring's 13 starving pairs, stages alternately high and low
* The stages rest at the rails, where every starving device sits at zero drain voltage and
* shows its largest gate capacitance, as it does for most of each period in the running ring.
XS1 vdd 0 vbn vbp 0 out1 talrin_stage
XS2 vdd 0 vbn vbp vdd out2 talrin_stage
XS3 vdd 0 vbn vbp 0 out3 talrin_stage
XS4 vdd 0 vbn vbp vdd out4 talrin_stage
XS5 vdd 0 vbn vbp 0 out5 talrin_stage
XS6 vdd 0 vbn vbp vdd out6 talrin_stage
XS7 vdd 0 vbn vbp 0 out7 talrin_stage
XS8 vdd 0 vbn vbp vdd out8 talrin_stage
XS9 vdd 0 vbn vbp 0 out9 talrin_stage
XS10 vdd 0 vbn vbp vdd out10 talrin_stage
XS11 vdd 0 vbn vbp 0 out11 talrin_stage
XS12 vdd 0 vbn vbp vdd out12 talrin_stage
XS13 vdd 0 vbn vbp 0 out13 talrin_stage

.control

* keep the headroom in the constant plot, which outlives each operating point
let vi_headroom_mv = 1e3
let point_mv = 1e3

* pin capacitance from the pin current at 1 MHz
ac lin 1 1meg 1meg
let ctrl_cap_pf = -imag(i(vctrl))/(2*pi*1e6)*1e12
echo ctrl_cap_pf = $&ctrl_cap_pf

* transconductance into the bias block at 1 kHz
ac dec 40 1k 10g
let gm_ua_per_v = real(i(vmaster)[0])*1e6

* The master's channel current follows its gate, vbn, which lies behind the gate line's rppd and
* carries every starving NMOS gate. The current through vmaster also feeds that gate charge, so
* it shows no pole below 10 GHz and cannot give the bandwidth.
let master = mag(v(vbn))
let master_edge = master[0]/sqrt(2)

* the PMOS diode's line, and both lines at half weight each, as each times one edge of the ring
let pmos = mag(v(vbp))
let pmos_edge = pmos[0]/sqrt(2)
let ring = mag(v(vbn)/v(vbn)[0] + v(vbp)/v(vbp)[0])/2
let ring_edge = ring[0]/sqrt(2)

* a failed meas keeps the value it had, so start from one that no band edge can take
let bw_hz = -1
let bw_vbp_hz = -1
let bw_ring_hz = -1
meas ac bw_hz when master=master_edge fall=1
meas ac bw_vbp_hz when pmos=pmos_edge fall=1
meas ac bw_ring_hz when ring=ring_edge fall=1

echo gm_ua_per_v = $&gm_ua_per_v
if bw_hz > 0
  let bw_mhz = bw_hz/1e6
  echo bw_mhz = $&bw_mhz
else
  echo tuning: no -3 dB crossing of vbn below 10 GHz
end
if bw_vbp_hz > 0
  let bw_vbp_mhz = bw_vbp_hz/1e6
  echo bw_vbp_mhz = $&bw_vbp_mhz
else
  echo tuning: no -3 dB crossing of vbp below 10 GHz
end
if bw_ring_hz > 0
  let bw_ring_mhz = bw_ring_hz/1e6
  echo bw_ring_mhz = $&bw_ring_mhz
else
  echo tuning: no -3 dB crossing of both lines together below 10 GHz
end
* Least Vds - Vdsat of the input stage's devices over the control window, from the PSP
* operating point. XCV is left out, since it is a gate capacitor with no channel current.
foreach control 0.80 0.85 0.90
  alter vctrl dc = $control
  op
  let point_mv = 1e3
  foreach device xmv.nsg13_lv_pmos[vsat] xmt.nsg13_lv_pmos[vsat] xmt2.nsg13_lv_pmos[vsat] xmsd.nsg13_lv_nmos[vsat] xms1.nsg13_lv_nmos[vsat] xms2.nsg13_lv_nmos[vsat] xmi1.nsg13_hv_nmos[vsat] xmi2.nsg13_lv_nmos[vsat] xmpd.nsg13_lv_pmos[vsat] xmpm.nsg13_lv_pmos[vsat]
    let margin_mv = @n.xvi.$device*1e3
    if margin_mv < point_mv
      let point_mv = margin_mv
      set point_device = $device
    end
  end
  echo tuning: least Vds - Vdsat of the input stage at $control V: $&point_mv mV, $point_device
  if point_mv < vi_headroom_mv
    let vi_headroom_mv = point_mv
  end
end
echo vi_headroom_mv = $&vi_headroom_mv
rusage time
.endc
.end
