* Talrin headroom tracking sink

.include talrin_rules.spice

.subckt talrin_track vdd vss isum

* one PMOS and one NMOS threshold in series with 31 kOhm of rppd, so the current follows
* vdd - vtn - |vtp|; it nearly vanishes at ss 1.08 V 0 C, where the ring is slowest per microamp
XMPT top top vdd vdd sg13_lv_pmos w=1u l=1u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}
XRT top gate vss rppd w=0.5u l=60u
XMNT gate gate vss vss sg13_lv_nmos w=1u l=1u as={jarea(1u)} ad={jarea(1u)} ps={jperim(1u)} pd={jperim(1u)}

* sink, four fingers of the diode's, pulls four times the headroom current out of isum; the
* 1/1 um fingers keep the sink's share of the mismatch under that of the NMOS master
XMNX isum gate vss vss sg13_lv_nmos w=4u l=1u ng=4 as={jfarea(1u,3)} ad={jfarea(1u,2)} ps={jfperim(1u,3)} pd={jfperim(1u,2)}
.ends talrin_track
