* Talrin 13-stage ring

.include talrin_rules.spice

.subckt talrin_ring vdd vss vbn vbp out

* thirteen stages, output taken from the last
X1 vdd vss vbn vbp out n1 talrin_stage
X2 vdd vss vbn vbp n1 n2 talrin_stage
X3 vdd vss vbn vbp n2 n3 talrin_stage
X4 vdd vss vbn vbp n3 n4 talrin_stage
X5 vdd vss vbn vbp n4 n5 talrin_stage
X6 vdd vss vbn vbp n5 n6 talrin_stage
X7 vdd vss vbn vbp n6 n7 talrin_stage
X8 vdd vss vbn vbp n7 n8 talrin_stage
X9 vdd vss vbn vbp n8 n9 talrin_stage
X10 vdd vss vbn vbp n9 n10 talrin_stage
X11 vdd vss vbn vbp n10 n11 talrin_stage
X12 vdd vss vbn vbp n11 n12 talrin_stage
X13 vdd vss vbn vbp n12 out talrin_stage
.ends talrin_ring
