* Talrin control-voltage input stage

.include talrin_rules.spice

.subckt talrin_vi vdd vss vctrl isum

* thick-oxide input, the only HV device; W/L of 120 keeps it in weak inversion over 0.8 to 0.9 V,
* so its own 1/gm adds little to the degeneration at the cold corner
XMI drain vctrl source vss sg13_hv_nmos w=120u l=2u ng=12 as={jfarea(10u,7)} ad={jfarea(10u,6)} ps={jfperim(10u,7)} pd={jfperim(10u,6)}

* degeneration, 10.9 kOhm of rsil in series with a triode LV NMOS of about 31 kOhm; the
* NMOS's resistance falls at the slow, cold corner, where the ring gains least per microamp,
* and rises at the fast, hot one; the rsil share keeps the gain at 1.32 V near that at 1.08 V.
* 790 um in place of 870 um lifts the gain about 3.7 %, so the upper half of the window at
* ss 1.08 V 0 C holds 350 MHz/V at code 41 as well as at code 40
XRS source middle vss rsil w=0.5u l=790u
XMR middle vdd vss vss sg13_lv_nmos w=1u l=6.6u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}

* PMOS diode of one 2/1 um finger and mirror of two, so the input branch carries half the output
XMPD drain drain vdd vdd sg13_lv_pmos w=2u l=1u as={jarea(2u)} ad={jarea(2u)} ps={jperim(2u)} pd={jperim(2u)}
XMPM isum drain vdd vdd sg13_lv_pmos w=4u l=1u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}
.ends talrin_vi
