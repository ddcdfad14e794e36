* Talrin current-starved inverter stage

.include talrin_rules.spice

.subckt talrin_stage vdd vss vbn vbp in out

* starving pair, about 1 um2 each so channel charge stays small against the 5 fF node
* short and wide for a low saturation voltage, which the ss 1.08 V corner needs
XMPS ps vbp vdd vdd sg13_lv_pmos w=4u l=0.25u as={jarea(4u)} ad={jarea(4u)} ps={jperim(4u)} pd={jperim(4u)}
XMNS ns vbn vss vss sg13_lv_nmos w=3u l=0.3u as={jarea(3u)} ad={jarea(3u)} ps={jperim(3u)} pd={jperim(3u)}

* switching pair, near minimum to keep the stage load low; larger pairs ran slower per microamp
XMP out in ps vdd sg13_lv_pmos w=0.8u l=0.13u as={jarea(0.8u)} ad={jarea(0.8u)} ps={jperim(0.8u)} pd={jperim(0.8u)}
XMN out in ns vss sg13_lv_nmos w=0.4u l=0.13u as={jarea(0.4u)} ad={jarea(0.4u)} ps={jperim(0.4u)} pd={jperim(0.4u)}

* wiring
Cout out vss {wire(8)}
Cps ps vss {wire(1)}
Cns ns vss {wire(1)}
.ends talrin_stage
