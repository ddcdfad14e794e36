* Talrin current-starved inverter stage

.include talrin_rules.spice

.subckt talrin_stage vdd vss vbn vbp in out

* starving pair, 2/0.5 um fingers shared with the bias masters so every ratio is a count
* 6 and 12 fingers hold the ceiling above 700 MHz at ss 1.08 V; more fingers add drain charge
XMPS ps vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=12 as={jfarea(2u,7)} ad={jfarea(2u,6)} ps={jfperim(2u,7)} pd={jfperim(2u,6)}
XMNS ns vbn vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as={jfarea(2u,4)} ad={jfarea(2u,3)} ps={jfperim(2u,4)} pd={jfperim(2u,3)}

* switching pair at minimum length; wider pairs load the previous stage more than they gain
XMP out in ps vdd sg13_lv_pmos w=2u l=0.13u as={jarea(2u)} ad={jarea(2u)} ps={jperim(2u)} pd={jperim(2u)}
XMN out in ns vss sg13_lv_nmos w=1u l=0.13u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}
.ends talrin_stage
