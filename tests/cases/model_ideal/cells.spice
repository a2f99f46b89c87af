* model test cells
.subckt pawref_core vdd vss pg pc ng ngate tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9]
+ tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
X1 q1 q1 vss vss npn13g2 nx=1 selft=0
X2 q2 q2 vss vss npn13g2 nx=1 selft=0
X3 q2 q2 vss vss npn13g2 nx=1 selft=0
X4 q2 q2 vss vss npn13g2 nx=1 selft=0
X5 q2 q2 vss vss npn13g2 nx=1 selft=0
X6 q2 q2 vss vss npn13g2 nx=1 selft=0
X7 q2 q2 vss vss npn13g2 nx=1 selft=0
X8 q2 q2 vss vss npn13g2 nx=1 selft=0
X9 q2 q2 vss vss npn13g2 nx=1 selft=0
X10 q3 q3 vss vss npn13g2 nx=1 selft=0
X11 d1 ngate q1 vss sg13_hv_nmos w=240u l=5u
X12 r2 ngate d2 vss sg13_hv_nmos w=240u l=5u
X13 s1 pg vdd vdd sg13_hv_pmos w=32u l=10u
X14 vdd pg s2 vdd sg13_hv_pmos w=32u l=10u
X15 s3 pg vdd vdd sg13_hv_pmos w=32u l=10u
X50 ng ngate d1 vss sg13_hv_nmos w=1920u l=0.45u ng=192
X51 pc ngate d2 vss sg13_hv_nmos w=1920u l=0.45u ng=192
X52 ng pc s1 s1 sg13_hv_pmos w=24u l=3u ng=4
X53 pg pc s2 s2 sg13_hv_pmos w=24u l=3u ng=4
X54 tap[15] pc s3 s3 sg13_hv_pmos w=24u l=3u ng=4
X16 r2 rs1 vss rppd l=6.5u w=4u
X17 rs1 q2 vss rppd l=6.5u w=4u
X18 tap[15] tap[14] vss rppd l=6.5u w=4u
X19 tap[14] tap[13] vss rppd l=6.5u w=4u
X20 tap[13] tap[12] vss rppd l=6.5u w=4u
X21 tap[12] tap[11] vss rppd l=6.5u w=4u
X22 tap[11] tap[10] vss rppd l=6.5u w=4u
X23 tap[10] tap[9] vss rppd l=6.5u w=4u
X24 tap[9] tap[8] vss rppd l=6.5u w=4u
X25 tap[8] tap[7] vss rppd l=6.5u w=4u
X26 tap[7] tap[6] vss rppd l=6.5u w=4u
X27 tap[6] tap[5] vss rppd l=6.5u w=4u
X28 tap[5] tap[4] vss rppd l=6.5u w=4u
X29 tap[4] tap[3] vss rppd l=6.5u w=4u
X30 tap[3] tap[2] vss rppd l=6.5u w=4u
X31 tap[2] tap[1] vss rppd l=6.5u w=4u
X32 tap[1] tap[0] vss rppd l=6.5u w=4u
X40 tap[0] k1 vss rppd l=6.5u w=4u
X41 k1 k2 vss rppd l=6.5u w=4u
X42 k2 q3 vss rppd l=6.5u w=4u
X43 pg b1 vss rppd l=6.5u w=4u
X44 b1 pc vss rppd l=6.5u w=4u
C1 q1 vss 1f
.ends
.subckt pawref_buffer vdd vss pg pc inp inn fb out
XM1 x inp tail tail sg13_hv_pmos w=400u l=2u ng=16 m=1
XM2 mir inn tail tail sg13_hv_pmos w=400u l=2u ng=16 m=1
XM3 x mir vss vss sg13_hv_nmos w=20u l=20u ng=2 m=1
XM4 mir mir vss vss sg13_hv_nmos w=20u l=20u ng=2 m=1
XRZ x zc vss rppd w=1e-6 l=46e-6 m=1 b=0
XRF1 out div1 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRF2 div1 div2 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRF3 div2 fb vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG1 fb div3 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG2 div3 div4 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG3 div4 div5 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG4 div5 div6 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG5 div6 div7 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG6 div7 div8 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG7 div8 div9 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG8 div9 div10 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG9 div10 div11 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG10 div11 div12 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG11 div12 div13 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG12 div13 div14 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG13 div14 div15 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG14 div15 div16 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG15 div16 div17 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG16 div17 div18 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG17 div18 div19 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG18 div19 div20 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG19 div20 div21 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRG20 div21 vss vss rppd w=1e-6 l=96e-6 m=1 b=0
.ends
