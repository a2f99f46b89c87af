v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_core.sch  PTAT core, output branch and kR taps
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Equal-VGS PTAT core} -360 -1200 0 0 0.6 0.6 {}
T {MN1 and MN2 hold equal gate-source voltages, so VT ln 8 of Q1 against Q2 falls across R. The PMOS
mirror copies the branch current into kR above Q3, and the trim tree picks one of the taps.} -360 -1140 0 0 0.3 0.3 {}
T {MP1 to MP3: 320 um2 for 1/f noise and
matching, L at the kit limit of 10 um} 1170 -930 0 0 0.25 0.25 {layer=4}
T {MP1C to MP3C: each in its own n-well,
short L for a low VSG, so the mirror
keeps VSD above VDsat at 3.0 V} 1170 -800 0 0 0.25 0.25 {layer=4}
T {ngate drives every NMOS gate and is
tied to ng at the top level, so the core
loop bench can break the loop there} -340 -560 0 0 0.25 0.25 {layer=4}
T {MN1C, MN2C: 16 times the pair
width at minimum L, weak inversion
and low VT keep the pair's VDS
above 0.1 V against body effect,
which sets the DC supply rejection
at ss MOS, 125 C and 3.6 V} 130 -470 0 0 0.25 0.25 {layer=4}
T {MN1, MN2: 1200 um2, W/L 48,
weak inversion. 600 um2 met 1/f
but left 69 uVrms at fast_hot} 130 -330 0 0 0.25 0.25 {layer=4}
T {CN1, CN2: two 24.4u x 24.4u MIMs, 1.79 pF
(the kit's cmim is at most 30 um a side). The
Cgd of MN2C pulls supply current from pc into
ng, and CN returns it to branch 2 (PSRR at 10 kHz)} 1060 -270 0 0 0.25 0.25 {layer=4}
T {Rb: I Rb = 0.36 V at 27 C sets MP VSD
at slow_cold against MP2C VSD at
fast_hot, where I Rb is largest} 630 -630 0 0 0.25 0.25 {layer=4}
T {R: 15 units and a parallel pair,
15.5 units or 6.8 kOhm, so
NF VT ln 8 / R = 8.1 uA at 27 C} 630 -100 0 0 0.25 0.25 {layer=4}
T {kR: one unit for each tap step,
3.5 mV at 27 C, and 99 units from
tap[0] to Q3. m k = 6.9 is flat
with nine Q3 devices} 1130 -450 0 0 0.25 0.25 {layer=4}
T {Q1: 18 devices. Every instance
draws its own 10% IS mismatch,
so never m > 1} 130 40 0 0 0.25 0.25 {layer=4}
T {Q2: 144 devices, 8:1 against Q1
for DVBE = NF VT ln 8} 630 40 0 0 0.25 0.25 {layer=4}
T {Q3: nine devices, at twice
the density of Q1} 1130 40 0 0 0.25 0.25 {layer=4}
T {Self-heating is off (selft=0) on every HBT. A device at 0.5 uW heats by about 5 mK, and the kit's thermal node
returns NaN and stalls the operating point near zero current. 18 against 144 halves the DVBE variance of 9 against 72.} -360 220 0 0 0.25 0.25 {}
N -360 -1000 20 -1000 {lab=vdd}
N 20 -1000 520 -1000 {lab=vdd}
N 520 -1000 1020 -1000 {lab=vdd}
N -360 160 20 160 {lab=vss}
N 20 160 520 160 {lab=vss}
N 520 160 1020 160 {lab=vss}
N 20 -1000 20 -930 {lab=vdd}
N 20 -900 30 -900 {lab=vdd}
N 30 -930 30 -900 {lab=vdd}
N 20 -930 30 -930 {lab=vdd}
N 20 -870 20 -810 {lab=s1}
N 20 -780 30 -780 {lab=s1}
N 30 -810 30 -780 {lab=s1}
N 20 -810 30 -810 {lab=s1}
N -20 -960 -20 -900 {lab=pg}
N -20 -840 -20 -780 {lab=pc}
N 520 -1000 520 -930 {lab=vdd}
N 520 -900 530 -900 {lab=vdd}
N 530 -930 530 -900 {lab=vdd}
N 520 -930 530 -930 {lab=vdd}
N 520 -870 520 -810 {lab=s2}
N 520 -780 530 -780 {lab=s2}
N 530 -810 530 -780 {lab=s2}
N 520 -810 530 -810 {lab=s2}
N 480 -960 480 -900 {lab=pg}
N 480 -840 480 -780 {lab=pc}
N 1020 -1000 1020 -930 {lab=vdd}
N 1020 -900 1030 -900 {lab=vdd}
N 1030 -930 1030 -900 {lab=vdd}
N 1020 -930 1030 -930 {lab=vdd}
N 1020 -870 1020 -810 {lab=s3}
N 1020 -780 1030 -780 {lab=s3}
N 1030 -810 1030 -780 {lab=s3}
N 1020 -810 1030 -810 {lab=s3}
N 980 -960 980 -900 {lab=pg}
N 980 -840 980 -780 {lab=pc}
N -360 -960 -20 -960 {lab=pg}
N -20 -960 440 -960 {lab=pg}
N 440 -960 480 -960 {lab=pg}
N 480 -960 980 -960 {lab=pg}
N -360 -840 -20 -840 {lab=pc}
N -20 -840 400 -840 {lab=pc}
N 400 -840 480 -840 {lab=pc}
N 480 -840 980 -840 {lab=pc}
N 440 -960 440 -710 {lab=pg}
N 440 -710 520 -710 {lab=pg}
N 520 -750 520 -710 {lab=pg}
N 20 -750 20 -600 {lab=ng}
N -360 -600 20 -600 {lab=ng}
N 20 -600 20 -470 {lab=ng}
N 20 -410 20 -370 {lab=d1}
N 400 -840 400 -530 {lab=pc}
N 400 -530 520 -530 {lab=pc}
N 520 -530 520 -470 {lab=pc}
N 520 -410 520 -370 {lab=d2}
N -360 -390 -60 -390 {lab=ngate}
N -60 -490 -60 -440 {lab=ngate}
N -60 -440 -60 -390 {lab=ngate}
N -60 -390 -60 -340 {lab=ngate}
N -60 -440 -20 -440 {lab=ngate}
N -60 -340 -20 -340 {lab=ngate}
N -60 -490 460 -490 {lab=ngate}
N 460 -490 460 -440 {lab=ngate}
N 460 -440 460 -340 {lab=ngate}
N 460 -440 480 -440 {lab=ngate}
N 460 -340 480 -340 {lab=ngate}
N 1420 -290 1420 -260 {lab=s1}
N 1420 -200 1420 -170 {lab=d2}
N 1540 -290 1540 -260 {lab=s1}
N 1540 -200 1540 -170 {lab=d2}
N 520 -670 520 -640 {lab=pg,b[1..99] bus=true}
N 520 -580 520 -550 {lab=b[1..99],pc bus=true}
N 520 -310 520 -290 {lab=r2}
N 520 -260 520 -240 {lab=r2,rs[1..14] bus=true}
N 520 -180 520 -160 {lab=rs[1..14],rp bus=true}
N 520 -130 520 -110 {lab=rp}
N 1020 -750 1020 -700 {lab=tap[15]}
N 1020 -670 1020 -640 {lab=tap[15:1] bus=true}
N 1020 -580 1020 -550 {lab=tap[14:0] bus=true}
N 1020 -490 1020 -460 {lab=tap[0],k[1..98] bus=true}
N 1020 -400 1020 -370 {lab=k[1..98],q3 bus=true}
N 1240 -610 1420 -610 {lab=tap[15:0] bus=true}
N 20 0 20 30 {lab=q1}
N -40 0 20 0 {lab=q1}
N -40 0 -40 60 {lab=q1}
N -40 60 -20 60 {lab=q1}
N 20 60 30 60 {lab=vss}
N 30 60 30 90 {lab=vss}
N 20 90 30 90 {lab=vss}
N 20 90 20 160 {lab=vss}
N 520 0 520 30 {lab=q2}
N 460 0 520 0 {lab=q2}
N 460 0 460 60 {lab=q2}
N 460 60 480 60 {lab=q2}
N 520 60 530 60 {lab=vss}
N 530 60 530 90 {lab=vss}
N 520 90 530 90 {lab=vss}
N 520 90 520 160 {lab=vss}
N 1020 0 1020 30 {lab=q3}
N 960 0 1020 0 {lab=q3}
N 960 0 960 60 {lab=q3}
N 960 60 980 60 {lab=q3}
N 1020 60 1030 60 {lab=vss}
N 1030 60 1030 90 {lab=vss}
N 1020 90 1030 90 {lab=vss}
N 1020 90 1020 160 {lab=vss}
N 20 -310 20 0 {lab=q1}
N 520 -50 520 0 {lab=q2}
N 1020 -280 1020 0 {lab=q3}
C {iopin.sym} -360 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -360 160 0 1 {name=p2 lab=vss}
C {iopin.sym} -360 -960 0 1 {name=p3 lab=pg}
C {iopin.sym} -360 -840 0 1 {name=p4 lab=pc}
C {iopin.sym} -360 -600 0 1 {name=p5 lab=ng}
C {iopin.sym} -360 -390 0 1 {name=p6 lab=ngate}
C {opin.sym} 1420 -610 0 0 {name=p7 lab=tap[15:0]}
C {lab_wire.sym} -280 -1000 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -280 160 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -900 0 0 {name=MP1 l=10u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -780 0 0 {name=MP1C l=3u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=4.56p as=6.36p pd=25.52u ps=38.12u}
C {lab_wire.sym} 20 -820 0 0 {name=l10 sig_type=std_logic lab=s1}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -900 0 0 {name=MP2 l=10u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -780 0 0 {name=MP2C l=3u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=4.56p as=6.36p pd=25.52u ps=38.12u}
C {lab_wire.sym} 520 -820 0 0 {name=l11 sig_type=std_logic lab=s2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -900 0 0 {name=MP3 l=10u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -780 0 0 {name=MP3C l=3u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=4.56p as=6.36p pd=25.52u ps=38.12u}
C {lab_wire.sym} 1020 -820 0 0 {name=l12 sig_type=std_logic lab=s3}
C {lab_wire.sym} -100 -600 0 0 {name=l13 sig_type=std_logic lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MN1C l=0.45u w=3840u ng=192 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=729.6p as=735.6p pd=3913u ps=3953.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MN1 l=5u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=45.6p as=48.6p pd=249.1u ps=269.7u}
C {lab_wire.sym} 20 -380 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 -440 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -340 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -440 0 0 {name=MN2C l=0.45u w=3840u ng=192 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=729.6p as=735.6p pd=3913u ps=3953.5u}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -340 0 0 {name=MN2 l=5u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=45.6p as=48.6p pd=249.1u ps=269.7u}
C {lab_wire.sym} 520 -380 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 520 -440 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -340 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_wire.sym} -100 -390 0 0 {name=l20 sig_type=std_logic lab=ngate}
C {sg13g2_pr/cap_cmim.sym} 1420 -230 0 0 {name=CN1 model=cap_cmim w=24.4u l=24.4u m=1 spiceprefix=X hide_texts=true}
C {sg13g2_pr/cap_cmim.sym} 1540 -230 0 0 {name=CN2 model=cap_cmim w=24.4u l=24.4u m=1 spiceprefix=X hide_texts=true}
C {lab_pin.sym} 1540 -290 0 1 {name=l90 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1540 -170 0 1 {name=l91 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 -290 0 1 {name=l21 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1420 -170 0 1 {name=l22 sig_type=std_logic lab=d2}
C {sg13g2_pr/rppd.sym} 520 -610 0 0 {name=RB[1..100] w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=439}
C {lab_pin.sym} 520 -670 0 1 {name=l23 sig_type=std_logic lab=pg,b[1..99]}
C {lab_pin.sym} 520 -550 0 1 {name=l24 sig_type=std_logic lab=b[1..99],pc}
C {lab_wire.sym} 520 -295 0 0 {name=l25 sig_type=std_logic lab=r2}
C {sg13g2_pr/rppd.sym} 520 -210 0 0 {name=R[1..15] w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=439}
C {lab_pin.sym} 520 -260 0 1 {name=l26 sig_type=std_logic lab=r2,rs[1..14]}
C {lab_pin.sym} 520 -160 0 1 {name=l27 sig_type=std_logic lab=rs[1..14],rp}
C {sg13g2_pr/rppd.sym} 520 -80 0 0 {name=R[16..17] w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=439}
C {lab_pin.sym} 520 -130 0 1 {name=l28 sig_type=std_logic lab=rp}
C {sg13g2_pr/rppd.sym} 1020 -610 0 0 {name=RK[1..15] w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=439}
C {lab_pin.sym} 1020 -700 0 1 {name=l29 sig_type=std_logic lab=tap[15]}
C {lab_pin.sym} 1020 -670 0 1 {name=l30 sig_type=std_logic lab=tap[15:1]}
C {lab_pin.sym} 1020 -550 0 1 {name=l31 sig_type=std_logic lab=tap[14:0]}
C {sg13g2_pr/rppd.sym} 1020 -430 0 0 {name=RK[16..114] w=4u l=6.5u model=rppd body=vss spiceprefix=X b=0 m=1 value=439}
C {lab_pin.sym} 1020 -490 0 1 {name=l32 sig_type=std_logic lab=tap[0],k[1..98]}
C {lab_pin.sym} 1020 -370 0 1 {name=l33 sig_type=std_logic lab=k[1..98],q3}
C {lab_pin.sym} 1240 -610 0 0 {name=l34 sig_type=std_logic lab=tap[15:0]}
C {sg13g2_pr/npn13G2.sym} 0 60 0 0 {name=Q1_[1..18] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 500 60 0 0 {name=Q2_[1..144] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {sg13g2_pr/npn13G2.sym} 1000 60 0 0 {name=Q3_[1..9] model=npn13G2 spiceprefix=X Nx=1 selft=0
format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"}
C {lab_wire.sym} 20 -40 0 0 {name=l35 sig_type=std_logic lab=q1}
C {lab_wire.sym} 520 -20 0 0 {name=l36 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1020 -280 0 1 {name=l37 sig_type=std_logic lab=q3}
