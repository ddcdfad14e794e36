* Talrin headroom tracking sink

.include talrin_rules.spice

.subckt talrin_track vdd vss isum

* one PMOS and one NMOS threshold in series with about 145 kOhm of rppd, so the current follows
* vdd - vtn - |vtp|; it is least at ss 1.08 V 0 C, where the ring is slowest per microamp.
* The resistor trades the supply slope against the spread over the corners: at 31 kOhm the
* sink grew 9.4 uA from 1.08 to 1.32 V at ff 100 C and code 32 pushed 56 %; at 145 kOhm it grows
* 5.7 uA. Eight 1/1 um fingers a diode run at a low current density, and the resistor's drop of
* about half a volt at tt makes their threshold mismatch a small share of the current
XMPT top top vdd vdd sg13_lv_pmos w=8u l=1u ng=8 as={jfarea(1u,5)} ad={jfarea(1u,4)} ps={jfperim(1u,5)} pd={jfperim(1u,4)}
XRT top gate vss rppd w=0.5u l=280u
XMNT gate gate vss vss sg13_lv_nmos w=8u l=1u ng=8 as={jfarea(1u,5)} ad={jfarea(1u,4)} ps={jfperim(1u,5)} pd={jfperim(1u,4)}

* sink, 32 fingers against the diode's 8, pulls four times the headroom current out of isum;
* 8 and 32 um2 of gate against the former 1 and 4 um2 cut the mirror's mismatch about threefold
XMNX isum gate vss vss sg13_lv_nmos w=32u l=1u ng=32 as={jfarea(1u,17)} ad={jfarea(1u,16)} ps={jfperim(1u,17)} pd={jfperim(1u,16)}
.ends talrin_track
