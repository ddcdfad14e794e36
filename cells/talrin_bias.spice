* Talrin starving bias

.include talrin_rules.spice

.subckt talrin_bias vdd vss isum vbn vbp

* NMOS master, 9 um2 for matching; its W/L of 1 against the starving NMOS's 10 mirrors isum up several times
XMNM isum vbn vss vss sg13_lv_nmos w=3u l=3u as={jarea(3u)} ad={jarea(3u)} ps={jperim(3u)} pd={jperim(3u)}

* NMOS copy, half of isum into the PMOS diode
XMNC vbp vbn vss vss sg13_lv_nmos w=1.5u l=3u as={jarea(1.5u)} ad={jarea(1.5u)} ps={jperim(1.5u)} pd={jperim(1.5u)}

* PMOS diode, 8 um2, sets vbp for the starving PMOS
XMPD vbp vbp vdd vdd sg13_lv_pmos w=3u l=2.7u as={jarea(3u)} ad={jarea(3u)} ps={jperim(3u)} pd={jperim(3u)}

* gate line isolation, keeps ring kickback off the summing node
XRG isum vbn vss rppd w=0.5u l=19u
Cisum isum vss {wire(20)}
Cvbp vbp vss {wire(20)}
.ends talrin_bias
