* Talrin headroom tracking sink

.include talrin_rules.spice

.subckt talrin_track vdd vss isum

* one PMOS and one NMOS threshold in series with 31 kOhm of rppd, so the current follows
* vdd - vtn - |vtp|; it nearly vanishes at ss 1.08 V 0 C, where the ring is slowest per microamp
XMPT top top vdd vdd sg13_lv_pmos w=0.5u l=0.5u as={jarea(0.5u)} ad={jarea(0.5u)} ps={jperim(0.5u)} pd={jperim(0.5u)}
XRT top gate vss rppd w=0.5u l=60u
XMNT gate gate vss vss sg13_lv_nmos w=0.5u l=0.5u as={jarea(0.5u)} ad={jarea(0.5u)} ps={jperim(0.5u)} pd={jperim(0.5u)}

* sink, four fingers of the diode's, pulls four times the headroom current out of isum
XMNX isum gate vss vss sg13_lv_nmos w=2u l=0.5u ng=4 as={jfarea(0.5u,3)} ad={jfarea(0.5u,2)} ps={jfperim(0.5u,3)} pd={jfperim(0.5u,2)}

* wiring
Cgate gate vss {wire(10)}
.ends talrin_track
