* Talrin proportional divider

.include talrin_rules.spice

.subckt talrin_divide vdd vss iref isum

* steering diode beside the NMOS master on isum, 8 fingers of the master's 2/0.5 um; what it takes
* from the master is set by the degeneration below, so the master keeps a share of isum, not isum less
* a fixed current
XMD isum isum src vss sg13_lv_nmos w=16u l=0.5u ng=8 as={jfarea(2u,5)} ad={jfarea(2u,4)} ps={jfperim(2u,5)} pd={jfperim(2u,4)}

* Two minimum-length triode NMOS gated by the reference line, which sits one PMOS diode at the
* reference current below vdd. Their overdrive is about vdd - |Vtp| - Vtn, near zero at ss 1.08 V 0 C,
* where the master keeps about 85 % of isum, and largest at ff, where it keeps about a third. The
* share therefore levels the frequency per summed microamp and, by more, the gain over the corners.
* The overdrive also grows with vdd, which overcorrects the ring's own speed-up with supply at ss.
XMR0 src iref deg vss sg13_lv_nmos w=3u l=0.13u as={jarea(3u)} ad={jarea(3u)} ps={jperim(3u)} pd={jperim(3u)}
XMR1 deg iref tail vss sg13_lv_nmos w=3u l=0.13u as={jarea(3u)} ad={jarea(3u)} ps={jperim(3u)} pd={jperim(3u)}

* about 1.6 kOhm of rppd caps the steering at the fast corners, where the triodes are nearly shorted
XRD tail vss vss rppd w=0.5u l=3u
.ends talrin_divide
