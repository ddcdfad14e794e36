* Talrin output buffer

.include talrin_rules.spice

.subckt talrin_buffer vdd vss in out

* first inverter, sized as a ring stage so the ring sees an even load
XMP1 mid in vdd vdd sg13_lv_pmos w=1u l=0.13u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}
XMN1 mid in vss vss sg13_lv_nmos w=0.5u l=0.13u as={jarea(0.5u)} ad={jarea(0.5u)} ps={jperim(0.5u)} pd={jperim(0.5u)}

* second inverter, twice the first, drives the flop's clock pin and the route to it
XMP2 out mid vdd vdd sg13_lv_pmos w=2u l=0.13u as={jarea(2u)} ad={jarea(2u)} ps={jperim(2u)} pd={jperim(2u)}
XMN2 out mid vss vss sg13_lv_nmos w=1u l=0.13u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}

* wiring
Cmid mid vss {wire(3)}
Cout out vss {wire(20)}
.ends talrin_buffer
