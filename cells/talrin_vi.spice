* Talrin control-voltage input stage

.include talrin_rules.spice

.subckt talrin_vi vdd vss vctrl isum

* thick-oxide input, the only HV device; W/L of 40 keeps it near weak inversion over 0.8 to 0.9 V
XMI drain vctrl source vss sg13_hv_nmos w=40u l=1u ng=4 as={3*jarea(10u)} ad={2*jarea(10u)} ps={3*jperim(10u)} pd={2*jperim(10u)}

* degeneration, 40 kOhm of rppd (+170 ppm/K) sets the gain near 17 uA/V
XRS source vss vss rppd w=0.5u l=77u

* PMOS diode and mirror, 8 um2 each for matching
XMPD drain drain vdd vdd sg13_lv_pmos w=4u l=2u as={jarea(4u)} ad={jarea(4u)} ps={jperim(4u)} pd={jperim(4u)}
XMPM isum drain vdd vdd sg13_lv_pmos w=4u l=2u as={jarea(4u)} ad={jarea(4u)} ps={jperim(4u)} pd={jperim(4u)}

* wiring
Cdrain drain vss {wire(15)}
Csource source vss {wire(10)}
Cvctrl vctrl vss {wire(10)}
.ends talrin_vi
