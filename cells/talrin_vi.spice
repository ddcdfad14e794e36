* Talrin control-voltage input stage

.include talrin_rules.spice

.subckt talrin_vi vdd vss vctrl iref isum

* reference, 24 fingers of the DAC's unit through rppd; the resistor is the same kind as the
* degeneration, so their corner moves the current at 0.85 V less than either alone would
XMV vref iref vdd vdd sg13_lv_pmos w=14.4u l=3u ng=24 as={jfarea(0.6u,13)} ad={jfarea(0.6u,12)} ps={jfperim(0.6u,13)} pd={jfperim(0.6u,12)}
* 177 um puts vref where the twin still balances the pair at 0.85 V
XRV vref vss vss rppd w=0.5u l=177u

* reference filter, 400 um2 of thin-oxide gate, so the copies' and the resistor's noise on vref
* falls off below 1 MHz, the offset where the phase noise is judged
XCV vss vref vss vss sg13_lv_nmos w=40u l=10u ng=4 as={jfarea(10u,3)} ad={jfarea(10u,2)} ps={jfperim(10u,3)} pd={jfperim(10u,2)}

* Tail, 23 fingers of the DAC's unit into an NMOS diode and two equal sinks, one a side. One unit
* fewer than the reference, because the saturated sinks below pass 5 to 8 % more of the diode's
* current into the pair than sinks in triode would, and 24 units put the lower-half gain at
* ff_1p32V_0C over 1000 MHz/V. Drawn as 20 and 3 fingers, since 23 in one device stack into a
* column in the layout.
XMT tail iref vdd vdd sg13_lv_pmos w=12u l=3u ng=20 as={jfarea(0.6u,11)} ad={jfarea(0.6u,10)} ps={jfperim(0.6u,11)} pd={jfperim(0.6u,10)}
XMT2 tail iref vdd vdd sg13_lv_pmos w=1.8u l=3u ng=3 as={jfarea(0.6u,2)} ad={jfarea(0.6u,2)} ps={jfperim(0.6u,2)} pd={jfperim(0.6u,2)}
* Four 4/4 um fingers each. The sink under the thick-oxide input sits about 150 mV above vss at
* 0.80 V at ss, 0 C, and a W/L of 4 saturates it there; the area cuts the sinks' share of the spread.
XMSD tail tail vss vss sg13_lv_nmos w=16u l=4u ng=4 as={jfarea(4u,3)} ad={jfarea(4u,2)} ps={jfperim(4u,3)} pd={jfperim(4u,2)}
XMS1 s1 tail vss vss sg13_lv_nmos w=16u l=4u ng=4 as={jfarea(4u,3)} ad={jfarea(4u,2)} ps={jfperim(4u,3)} pd={jfperim(4u,2)}
XMS2 s2 tail vss vss sg13_lv_nmos w=16u l=4u ng=4 as={jfarea(4u,3)} ad={jfarea(4u,2)} ps={jfperim(4u,3)} pd={jfperim(4u,2)}

* Pair of the thick-oxide control input and a thin-oxide twin on the reference; only the control
* input may be thick oxide. Both thresholds fall with temperature, so the twin takes up part of the
* HV device's fall of about 80 mV from 27 to 100 C, which would otherwise move the lock point after trim.
XMI1 drain vctrl s1 vss sg13_hv_nmos w=120u l=2u ng=12 as={jfarea(10u,7)} ad={jfarea(10u,6)} ps={jfperim(10u,7)} pd={jfperim(10u,6)}
* Twin of three 4/2 um fingers, at low enough inversion that its Vgs falls with temperature nearly as
* fast as the control input's. A wider twin cuts the drift further but moves the corners' current at
* 0.85 V apart, since ss and ff each sit at their own temperature.
XMI2 vdd vref s2 vss sg13_lv_nmos w=12u l=2u ng=3 as={jfarea(4u,2)} ad={jfarea(4u,2)} ps={jfperim(4u,2)} pd={jfperim(4u,2)}

* degeneration between the sources, about 26 kOhm of rppd, sized against the twin's gm for the gain
* into isum
XRD s1 s2 vss rppd w=0.5u l=49.5u

* PMOS diode of one 2/1 um finger and mirror of two, so isum gets twice the input side's current
XMPD drain drain vdd vdd sg13_lv_pmos w=2u l=1u as={jarea(2u)} ad={jarea(2u)} ps={jperim(2u)} pd={jperim(2u)}
XMPM isum drain vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}
.ends talrin_vi
