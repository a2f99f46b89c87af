* pawref_core, extracted by Magic
.subckt pawref_core vdd vss q1
X0 q1 q1 vss vss npn13g2 nx=1
X1 vss vss vss vss npn13g2 nx=1
X2 vdd vdd vdd vdd sg13_hv_pmos w=8u l=10u
X3 q1 vdd vdd vdd sg13_hv_pmos w=8u l=10u
X4 q1 vss vss rppd l=6.5u w=4u
C0 q1 vss 1.5f
.ends
