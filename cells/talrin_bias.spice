* Talrin starving bias

.include talrin_rules.spice

.subckt talrin_bias vdd vss isum vbn vbp

* NMOS master, 2 fingers of the starving NMOS's 2/0.5 um: each starving NMOS carries 3 isum
XMNM isum vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}

* NMOS copy, 1 finger, half of isum into the PMOS diode to save power
XMNC vbp vbn vss vss sg13_lv_nmos w=2u l=0.5u as={jarea(2u)} ad={jarea(2u)} ps={jperim(2u)} pd={jperim(2u)}

* PMOS diode, 2 fingers against the starving PMOS's 12, so both sides carry 3 isum
XMPD vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}

* gate line isolation, keeps ring kickback off the summing node
XRG isum vbn vss rppd w=0.5u l=19u
.ends talrin_bias
