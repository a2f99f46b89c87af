v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_pins.sch  Trim and CEXT input stages with weak defaults
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Pin input stages} -600 -900 0 0 0.6 0.6 {}
T {One Schmitt trigger a pin, each followed by two inverters that drive the true and
complement lines rail to rail. Bits run TRIM[3], TRIM[2], TRIM[1], TRIM[0], CEXT.} -600 -840 0 0 0.3 0.3 {}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -500 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
N -600 -700 -500 -700 {lab=vdd}
C {iopin.sym} -600 500 0 1 {name=p2 lab=vss}
C {lab_pin.sym} -500 500 0 1 {name=l2 sig_type=std_logic lab=vss}
N -600 500 -500 500 {lab=vss}
C {ipin.sym} -600 200 0 0 {name=p9 lab=pg}
C {lab_pin.sym} -500 200 0 1 {name=l3 sig_type=std_logic lab=pg}
N -600 200 -500 200 {lab=pg}
C {ipin.sym} -600 -100 0 0 {name=p3 lab=pad_trim[3:0]}
C {lab_pin.sym} -500 -100 0 1 {name=l4 sig_type=std_logic lab=pad_trim[3:0]}
N -600 -100 -500 -100 {lab=pad_trim[3:0]}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=pad_cext}
C {lab_pin.sym} -500 -40 0 1 {name=l5 sig_type=std_logic lab=pad_cext}
N -600 -40 -500 -40 {lab=pad_cext}
C {opin.sym} 1500 -100 0 0 {name=p5 lab=trim[3:0]}
C {lab_pin.sym} 1500 -100 0 0 {name=l6 sig_type=std_logic lab=trim[3:0]}
C {opin.sym} 1500 200 0 0 {name=p6 lab=trim_n[3:0]}
C {lab_pin.sym} 1500 200 0 0 {name=l7 sig_type=std_logic lab=trim_n[3:0]}
C {opin.sym} 1500 -40 0 0 {name=p7 lab=cext}
C {lab_pin.sym} 1500 -40 0 0 {name=l8 sig_type=std_logic lab=cext}
C {opin.sym} 1500 260 0 0 {name=p8 lab=cext_n}
C {lab_pin.sym} 1500 260 0 0 {name=l9 sig_type=std_logic lab=cext_n}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPI[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 -330 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l11 sig_type=std_logic lab=pad_trim[3:0],pad_cext}
C {lab_pin.sym} 20 -270 0 1 {name=l12 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MNI[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 70 0 1 {name=l14 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=pad_trim[3:0],pad_cext}
C {lab_pin.sym} 20 130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l17 sig_type=std_logic lab=vss}
N 20 -270 20 70 {lab=sw[4..0] bus=true}
N 20 -100 640 -100 {lab=sw[4..0] bus=true}
T {one long device a side} -300 -360 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=MPS[4..0] l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 -470 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l19 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -410 0 1 {name=l20 sig_type=std_logic lab=kp[4..0]}
C {lab_pin.sym} 320 -440 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -300 0 0 {name=MPK[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 -330 0 1 {name=l22 sig_type=std_logic lab=kp[4..0]}
C {lab_pin.sym} 280 -300 0 0 {name=l23 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 320 -270 0 1 {name=l24 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 320 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 100 0 0 {name=MNK[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 70 0 1 {name=l26 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 280 100 0 0 {name=l27 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 320 130 0 1 {name=l28 sig_type=std_logic lab=kn[4..0]}
C {lab_pin.sym} 320 100 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 240 0 0 {name=MNS[4..0] l=3.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 210 0 1 {name=l30 sig_type=std_logic lab=kn[4..0]}
C {lab_pin.sym} 280 240 0 0 {name=l31 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 320 270 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l33 sig_type=std_logic lab=vss}
N 320 -410 320 -330 {lab=kp[4..0] bus=true}
N 320 130 320 210 {lab=kn[4..0] bus=true}
T {1/21 of a core unit sets the hysteresis
and bounds the crowbar current; short,
so pg carries little gate area} 380 -520 0 0 0.25 0.25 {layer=4}
T {short copy of the bias diode,
sized for hysteresis and crowbar
at slow_cold and fast_cold} 380 260 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -160 0 0 {name=MPA[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 720 -190 0 1 {name=l34 sig_type=std_logic lab=true_p}
C {lab_pin.sym} 680 -160 0 0 {name=l35 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 720 -130 0 1 {name=l36 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 720 -160 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MNA[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 720 -70 0 1 {name=l38 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 680 -40 0 0 {name=l39 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 720 -10 0 1 {name=l40 sig_type=std_logic lab=true_n}
C {lab_pin.sym} 720 -40 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -160 0 0 {name=MPB[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 -190 0 1 {name=l42 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 1080 -160 0 0 {name=l43 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 1120 -130 0 1 {name=l44 sig_type=std_logic lab=trim_n[3:0],cext_n}
C {lab_pin.sym} 1120 -160 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -40 0 0 {name=MNB[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 -70 0 1 {name=l46 sig_type=std_logic lab=trim_n[3:0],cext_n}
C {lab_pin.sym} 1080 -40 0 0 {name=l47 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 1120 -10 0 1 {name=l48 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 1120 -40 0 1 {name=l49 sig_type=std_logic lab=vss}
N 720 -130 720 -70 {lab=trim[3:0],cext bus=true}
N 1120 -130 1120 -70 {lab=trim_n[3:0],cext_n bus=true}
T {minimum devices, rail to rail at rest;
each inverter runs from rails shared
by the five stages, which bound the
supply current while a stage snaps} 700 -300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -440 0 0 {name=MRTP l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 720 -470 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 -440 0 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 720 -410 0 1 {name=l52 sig_type=std_logic lab=true_p}
C {lab_pin.sym} 720 -440 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 240 0 0 {name=MRTN l=1.6u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} 720 210 0 1 {name=l54 sig_type=std_logic lab=true_n}
C {lab_pin.sym} 680 240 0 0 {name=l55 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 720 270 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 240 0 1 {name=l57 sig_type=std_logic lab=vss}
T {1/5 of a core unit each; less slows the true
lines enough to leave a tree stage
half on, more passes the 5 uA step} 560 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -440 0 0 {name=MRCP l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 -470 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -440 0 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 -410 0 1 {name=l60 sig_type=std_logic lab=comp_p}
C {lab_pin.sym} 1120 -440 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 240 0 0 {name=MRCN l=3.2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 210 0 1 {name=l62 sig_type=std_logic lab=comp_n}
C {lab_pin.sym} 1080 240 0 0 {name=l63 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} 1120 270 0 1 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 240 0 1 {name=l65 sig_type=std_logic lab=vss}
T {one rail pair for all five stages,
because only one pin moves at a time;
1/21 of a core unit, like the feedback} 1160 300 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 300 0 0 {name=MBP l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} -480 270 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 300 0 0 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} -480 330 0 1 {name=l68 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 300 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 420 0 0 {name=MBN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -480 390 0 1 {name=l70 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -520 420 0 0 {name=l71 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 450 0 1 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 420 0 1 {name=l73 sig_type=std_logic lab=vss}
N -480 330 -480 390 {lab=bias_n}
N -520 420 -560 420 {lab=bias_n}
N -560 420 -560 360 {lab=bias_n}
N -560 360 -480 360 {lab=bias_n}
T {a 1/64 copy of a core unit (0.1 to
0.2 uA), so the defaults track the
core and need no branch of their own} -860 480 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MU l=10u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.204p as=0.204p pd=1.88u ps=1.88u}
C {lab_pin.sym} -180 270 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -220 300 0 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} -180 330 0 1 {name=l76 sig_type=std_logic lab=pad_trim[3]}
C {lab_pin.sym} -180 300 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 420 0 0 {name=MD[3..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -180 390 0 1 {name=l78 sig_type=std_logic lab=pad_trim[2:0],pad_cext}
C {lab_pin.sym} -220 420 0 0 {name=l79 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -180 450 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} -180 420 0 1 {name=l81 sig_type=std_logic lab=vss}
T {TRIM[3] defaults high with a 1/53 copy,
fast enough to pass its threshold
before 40 us; TRIM[2:0] and CEXT
default low with the bias current} -160 480 0 0 0.25 0.25 {layer=4}
