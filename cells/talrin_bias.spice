* Talrin starving bias

.include talrin_rules.spice

.subckt talrin_bias vdd vss isum vbn vbp

* NMOS master, 2 fingers of the starving NMOS's 2/0.5 um: each starving NMOS carries 3 isum
XMNM isum vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}

* NMOS copy, 2 fingers, all of isum into the PMOS diode; half of it slewed vbp from vdd too
* slowly after power-up at the low summed current of the lowest codes
XMNC vbp vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as={jfarea(2u,2)} ad={jfarea(2u,1)} ps={jfperim(2u,2)} pd={jfperim(2u,1)}

* PMOS diode, 4 fingers against the starving PMOS's 12, so both sides carry 3 isum
XMPD vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as={jfarea(2u,3)} ad={jfarea(2u,2)} ps={jfperim(2u,3)} pd={jfperim(2u,2)}

* gate line isolation, keeps ring kickback off the summing node
XRG isum vbn vss rppd w=0.5u l=19u
.ends talrin_bias
