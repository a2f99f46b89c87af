v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_startup.sch  core start-up on a copy of the core current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -500 -460 0 0 0.5 0.5 {}
C {iopin.sym} -460 -400 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -460 -400 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -460 -360 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -460 -360 0 1 {name=l2 sig_type=std_logic lab=vss}
C {iopin.sym} -460 -320 0 0 {name=p3 lab=pg}
C {lab_pin.sym} -460 -320 0 1 {name=l3 sig_type=std_logic lab=pg}
T {Copy against sink} 0 -460 0 0 0.5 0.5 {}
T {The sink is always on, so a core that stops at any time is
restarted and the operating point has one solution. It sinks
0.21 uA at typical and 0.39 uA with fast MOS at -40 C and 3.6 V,
which is the start-up's whole idle current. The copy beats it
at 0.04 to 0.27 of the running core current.} -300 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -360 0 0 {name=MPC l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {lab_pin.sym} 20 -390 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -360 0 0 {name=l5 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -330 0 1 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -360 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {8u/10u, a quarter of the 32u/10u core unit} 90 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -240 0 0 {name=MK1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 -270 0 1 {name=l8 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 -240 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -210 0 1 {name=l10 sig_type=std_logic lab=sink1}
C {lab_pin.sym} 20 -240 0 1 {name=l11 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MK2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 -150 0 1 {name=l12 sig_type=std_logic lab=sink1}
C {lab_pin.sym} -20 -120 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l14 sig_type=std_logic lab=sink2}
C {lab_pin.sym} 20 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MK3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l16 sig_type=std_logic lab=sink2}
C {lab_pin.sym} -20 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=sink3}
C {lab_pin.sym} 20 0 0 1 {name=l19 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MK4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 90 0 1 {name=l20 sig_type=std_logic lab=sink3}
C {lab_pin.sym} -20 120 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l22 sig_type=std_logic lab=sink4}
C {lab_pin.sym} 20 120 0 1 {name=l23 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 240 0 0 {name=MK5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 210 0 1 {name=l24 sig_type=std_logic lab=sink4}
C {lab_pin.sym} -20 240 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 270 0 1 {name=l26 sig_type=std_logic lab=sink5}
C {lab_pin.sym} 20 240 0 1 {name=l27 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 360 0 0 {name=MK6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 330 0 1 {name=l28 sig_type=std_logic lab=sink5}
C {lab_pin.sym} -20 360 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 390 0 1 {name=l30 sig_type=std_logic lab=sink6}
C {lab_pin.sym} 20 360 0 1 {name=l31 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=MK7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 450 0 1 {name=l32 sig_type=std_logic lab=sink6}
C {lab_pin.sym} -20 480 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l34 sig_type=std_logic lab=sink7}
C {lab_pin.sym} 20 480 0 1 {name=l35 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MK8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 570 0 1 {name=l36 sig_type=std_logic lab=sink7}
C {lab_pin.sym} -20 600 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l38 sig_type=std_logic lab=sink8}
C {lab_pin.sym} 20 600 0 1 {name=l39 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 720 0 0 {name=MK9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 690 0 1 {name=l40 sig_type=std_logic lab=sink8}
C {lab_pin.sym} -20 720 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l42 sig_type=std_logic lab=sink9}
C {lab_pin.sym} 20 720 0 1 {name=l43 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=MK10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 810 0 1 {name=l44 sig_type=std_logic lab=sink9}
C {lab_pin.sym} -20 840 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 870 0 1 {name=l46 sig_type=std_logic lab=sink10}
C {lab_pin.sym} 20 840 0 1 {name=l47 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MK11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 930 0 1 {name=l48 sig_type=std_logic lab=sink10}
C {lab_pin.sym} -20 960 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 990 0 1 {name=l50 sig_type=std_logic lab=sink11}
C {lab_pin.sym} 20 960 0 1 {name=l51 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1080 0 0 {name=MK12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1050 0 1 {name=l52 sig_type=std_logic lab=sink11}
C {lab_pin.sym} -20 1080 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1110 0 1 {name=l54 sig_type=std_logic lab=sink12}
C {lab_pin.sym} 20 1080 0 1 {name=l55 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MK13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1170 0 1 {name=l56 sig_type=std_logic lab=sink12}
C {lab_pin.sym} -20 1200 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l58 sig_type=std_logic lab=sink13}
C {lab_pin.sym} 20 1200 0 1 {name=l59 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1320 0 0 {name=MK14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1290 0 1 {name=l60 sig_type=std_logic lab=sink13}
C {lab_pin.sym} -20 1320 0 0 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1350 0 1 {name=l62 sig_type=std_logic lab=sink14}
C {lab_pin.sym} 20 1320 0 1 {name=l63 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1440 0 0 {name=MK15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1410 0 1 {name=l64 sig_type=std_logic lab=sink14}
C {lab_pin.sym} -20 1440 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1470 0 1 {name=l66 sig_type=std_logic lab=sink15}
C {lab_pin.sym} 20 1440 0 1 {name=l67 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1560 0 0 {name=MK16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1530 0 1 {name=l68 sig_type=std_logic lab=sink15}
C {lab_pin.sym} -20 1560 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l70 sig_type=std_logic lab=sink16}
C {lab_pin.sym} 20 1560 0 1 {name=l71 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1680 0 0 {name=MK17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1650 0 1 {name=l72 sig_type=std_logic lab=sink16}
C {lab_pin.sym} -20 1680 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1710 0 1 {name=l74 sig_type=std_logic lab=sink17}
C {lab_pin.sym} 20 1680 0 1 {name=l75 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=MK18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1770 0 1 {name=l76 sig_type=std_logic lab=sink17}
C {lab_pin.sym} -20 1800 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l78 sig_type=std_logic lab=sink18}
C {lab_pin.sym} 20 1800 0 1 {name=l79 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=MK19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 1890 0 1 {name=l80 sig_type=std_logic lab=sink18}
C {lab_pin.sym} -20 1920 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1950 0 1 {name=l82 sig_type=std_logic lab=sink19}
C {lab_pin.sym} 20 1920 0 1 {name=l83 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2040 0 0 {name=MK20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2010 0 1 {name=l84 sig_type=std_logic lab=sink19}
C {lab_pin.sym} -20 2040 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2070 0 1 {name=l86 sig_type=std_logic lab=sink20}
C {lab_pin.sym} 20 2040 0 1 {name=l87 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2160 0 0 {name=MK21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2130 0 1 {name=l88 sig_type=std_logic lab=sink20}
C {lab_pin.sym} -20 2160 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2190 0 1 {name=l90 sig_type=std_logic lab=sink21}
C {lab_pin.sym} 20 2160 0 1 {name=l91 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2280 0 0 {name=MK22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2250 0 1 {name=l92 sig_type=std_logic lab=sink21}
C {lab_pin.sym} -20 2280 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2310 0 1 {name=l94 sig_type=std_logic lab=sink22}
C {lab_pin.sym} 20 2280 0 1 {name=l95 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MK23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2370 0 1 {name=l96 sig_type=std_logic lab=sink22}
C {lab_pin.sym} -20 2400 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l98 sig_type=std_logic lab=sink23}
C {lab_pin.sym} 20 2400 0 1 {name=l99 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MK24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2490 0 1 {name=l100 sig_type=std_logic lab=sink23}
C {lab_pin.sym} -20 2520 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2550 0 1 {name=l102 sig_type=std_logic lab=sink24}
C {lab_pin.sym} 20 2520 0 1 {name=l103 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2640 0 0 {name=MK25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2610 0 1 {name=l104 sig_type=std_logic lab=sink24}
C {lab_pin.sym} -20 2640 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2670 0 1 {name=l106 sig_type=std_logic lab=sink25}
C {lab_pin.sym} 20 2640 0 1 {name=l107 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2760 0 0 {name=MK26 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2730 0 1 {name=l108 sig_type=std_logic lab=sink25}
C {lab_pin.sym} -20 2760 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2790 0 1 {name=l110 sig_type=std_logic lab=sink26}
C {lab_pin.sym} 20 2760 0 1 {name=l111 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=MK27 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2850 0 1 {name=l112 sig_type=std_logic lab=sink26}
C {lab_pin.sym} -20 2880 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2910 0 1 {name=l114 sig_type=std_logic lab=sink27}
C {lab_pin.sym} 20 2880 0 1 {name=l115 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3000 0 0 {name=MK28 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 2970 0 1 {name=l116 sig_type=std_logic lab=sink27}
C {lab_pin.sym} -20 3000 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3030 0 1 {name=l118 sig_type=std_logic lab=sink28}
C {lab_pin.sym} 20 3000 0 1 {name=l119 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3120 0 0 {name=MK29 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3090 0 1 {name=l120 sig_type=std_logic lab=sink28}
C {lab_pin.sym} -20 3120 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3150 0 1 {name=l122 sig_type=std_logic lab=sink29}
C {lab_pin.sym} 20 3120 0 1 {name=l123 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3240 0 0 {name=MK30 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3210 0 1 {name=l124 sig_type=std_logic lab=sink29}
C {lab_pin.sym} -20 3240 0 0 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3270 0 1 {name=l126 sig_type=std_logic lab=sink30}
C {lab_pin.sym} 20 3240 0 1 {name=l127 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3360 0 0 {name=MK31 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3330 0 1 {name=l128 sig_type=std_logic lab=sink30}
C {lab_pin.sym} -20 3360 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3390 0 1 {name=l130 sig_type=std_logic lab=sink31}
C {lab_pin.sym} 20 3360 0 1 {name=l131 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3480 0 0 {name=MK32 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3450 0 1 {name=l132 sig_type=std_logic lab=sink31}
C {lab_pin.sym} -20 3480 0 0 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3510 0 1 {name=l134 sig_type=std_logic lab=sink32}
C {lab_pin.sym} 20 3480 0 1 {name=l135 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MK33 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3570 0 1 {name=l136 sig_type=std_logic lab=sink32}
C {lab_pin.sym} -20 3600 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3630 0 1 {name=l138 sig_type=std_logic lab=sink33}
C {lab_pin.sym} 20 3600 0 1 {name=l139 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3720 0 0 {name=MK34 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3690 0 1 {name=l140 sig_type=std_logic lab=sink33}
C {lab_pin.sym} -20 3720 0 0 {name=l141 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3750 0 1 {name=l142 sig_type=std_logic lab=sink34}
C {lab_pin.sym} 20 3720 0 1 {name=l143 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3840 0 0 {name=MK35 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3810 0 1 {name=l144 sig_type=std_logic lab=sink34}
C {lab_pin.sym} -20 3840 0 0 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3870 0 1 {name=l146 sig_type=std_logic lab=sink35}
C {lab_pin.sym} 20 3840 0 1 {name=l147 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3960 0 0 {name=MK36 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 3930 0 1 {name=l148 sig_type=std_logic lab=sink35}
C {lab_pin.sym} -20 3960 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3990 0 1 {name=l150 sig_type=std_logic lab=sink36}
C {lab_pin.sym} 20 3960 0 1 {name=l151 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 3950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4080 0 0 {name=MK37 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4050 0 1 {name=l152 sig_type=std_logic lab=sink36}
C {lab_pin.sym} -20 4080 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4110 0 1 {name=l154 sig_type=std_logic lab=sink37}
C {lab_pin.sym} 20 4080 0 1 {name=l155 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4200 0 0 {name=MK38 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4170 0 1 {name=l156 sig_type=std_logic lab=sink37}
C {lab_pin.sym} -20 4200 0 0 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4230 0 1 {name=l158 sig_type=std_logic lab=sink38}
C {lab_pin.sym} 20 4200 0 1 {name=l159 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4320 0 0 {name=MK39 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4290 0 1 {name=l160 sig_type=std_logic lab=sink38}
C {lab_pin.sym} -20 4320 0 0 {name=l161 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4350 0 1 {name=l162 sig_type=std_logic lab=sink39}
C {lab_pin.sym} 20 4320 0 1 {name=l163 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4440 0 0 {name=MK40 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4410 0 1 {name=l164 sig_type=std_logic lab=sink39}
C {lab_pin.sym} -20 4440 0 0 {name=l165 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4470 0 1 {name=l166 sig_type=std_logic lab=sink40}
C {lab_pin.sym} 20 4440 0 1 {name=l167 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4560 0 0 {name=MK41 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4530 0 1 {name=l168 sig_type=std_logic lab=sink40}
C {lab_pin.sym} -20 4560 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4590 0 1 {name=l170 sig_type=std_logic lab=sink41}
C {lab_pin.sym} 20 4560 0 1 {name=l171 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4680 0 0 {name=MK42 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4650 0 1 {name=l172 sig_type=std_logic lab=sink41}
C {lab_pin.sym} -20 4680 0 0 {name=l173 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4710 0 1 {name=l174 sig_type=std_logic lab=sink42}
C {lab_pin.sym} 20 4680 0 1 {name=l175 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4800 0 0 {name=MK43 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4770 0 1 {name=l176 sig_type=std_logic lab=sink42}
C {lab_pin.sym} -20 4800 0 0 {name=l177 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4830 0 1 {name=l178 sig_type=std_logic lab=sink43}
C {lab_pin.sym} 20 4800 0 1 {name=l179 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4920 0 0 {name=MK44 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 4890 0 1 {name=l180 sig_type=std_logic lab=sink43}
C {lab_pin.sym} -20 4920 0 0 {name=l181 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 4950 0 1 {name=l182 sig_type=std_logic lab=sink44}
C {lab_pin.sym} 20 4920 0 1 {name=l183 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 4910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5040 0 0 {name=MK45 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 5010 0 1 {name=l184 sig_type=std_logic lab=sink44}
C {lab_pin.sym} -20 5040 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5070 0 1 {name=l186 sig_type=std_logic lab=sink45}
C {lab_pin.sym} 20 5040 0 1 {name=l187 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 5030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5160 0 0 {name=MK46 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 5130 0 1 {name=l188 sig_type=std_logic lab=sink45}
C {lab_pin.sym} -20 5160 0 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5190 0 1 {name=l190 sig_type=std_logic lab=sink46}
C {lab_pin.sym} 20 5160 0 1 {name=l191 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 5150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5280 0 0 {name=MK47 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 5250 0 1 {name=l192 sig_type=std_logic lab=sink46}
C {lab_pin.sym} -20 5280 0 0 {name=l193 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5310 0 1 {name=l194 sig_type=std_logic lab=sink47}
C {lab_pin.sym} 20 5280 0 1 {name=l195 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 5270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 5400 0 0 {name=MK48 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 5370 0 1 {name=l196 sig_type=std_logic lab=sink47}
C {lab_pin.sym} -20 5400 0 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 5430 0 1 {name=l198 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 5400 0 1 {name=l199 sig_type=std_logic lab=vss}
T {0.3u/10u, 48 in series, about 0.2 uA} 90 5390 0 0 0.2 0.2 {}
T {Inverter} 560 -460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -360 0 0 {name=MPI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 580 -390 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -360 0 0 {name=l201 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 -330 0 1 {name=l202 sig_type=std_logic lab=kick}
C {lab_pin.sym} 580 -360 0 1 {name=l203 sig_type=std_logic lab=vdd}
T {1u/1u, no static current} 650 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -240 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 580 -270 0 1 {name=l204 sig_type=std_logic lab=kick}
C {lab_pin.sym} 540 -240 0 0 {name=l205 sig_type=std_logic lab=sense}
C {lab_pin.sym} 580 -210 0 1 {name=l206 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -240 0 1 {name=l207 sig_type=std_logic lab=vss}
T {1u/1u, no static current} 650 -250 0 0 0.2 0.2 {}
T {Pull-down} 1120 -460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -360 0 0 {name=MD1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 -390 0 1 {name=l208 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 -360 0 0 {name=l209 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 -330 0 1 {name=l210 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 1140 -360 0 1 {name=l211 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -240 0 0 {name=MD2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 -270 0 1 {name=l212 sig_type=std_logic lab=pull1}
C {lab_pin.sym} 1100 -240 0 0 {name=l213 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 -210 0 1 {name=l214 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 1140 -240 0 1 {name=l215 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 -120 0 0 {name=MD3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 -150 0 1 {name=l216 sig_type=std_logic lab=pull2}
C {lab_pin.sym} 1100 -120 0 0 {name=l217 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 -90 0 1 {name=l218 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1140 -120 0 1 {name=l219 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 0 0 0 {name=MD4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 -30 0 1 {name=l220 sig_type=std_logic lab=pull3}
C {lab_pin.sym} 1100 0 0 0 {name=l221 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 30 0 1 {name=l222 sig_type=std_logic lab=pull4}
C {lab_pin.sym} 1140 0 0 1 {name=l223 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 120 0 0 {name=MD5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 90 0 1 {name=l224 sig_type=std_logic lab=pull4}
C {lab_pin.sym} 1100 120 0 0 {name=l225 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 150 0 1 {name=l226 sig_type=std_logic lab=pull5}
C {lab_pin.sym} 1140 120 0 1 {name=l227 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 240 0 0 {name=MD6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 210 0 1 {name=l228 sig_type=std_logic lab=pull5}
C {lab_pin.sym} 1100 240 0 0 {name=l229 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 270 0 1 {name=l230 sig_type=std_logic lab=pull6}
C {lab_pin.sym} 1140 240 0 1 {name=l231 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 360 0 0 {name=MD7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 330 0 1 {name=l232 sig_type=std_logic lab=pull6}
C {lab_pin.sym} 1100 360 0 0 {name=l233 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 390 0 1 {name=l234 sig_type=std_logic lab=pull7}
C {lab_pin.sym} 1140 360 0 1 {name=l235 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 480 0 0 {name=MD8 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 450 0 1 {name=l236 sig_type=std_logic lab=pull7}
C {lab_pin.sym} 1100 480 0 0 {name=l237 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 510 0 1 {name=l238 sig_type=std_logic lab=pull8}
C {lab_pin.sym} 1140 480 0 1 {name=l239 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 600 0 0 {name=MD9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 570 0 1 {name=l240 sig_type=std_logic lab=pull8}
C {lab_pin.sym} 1100 600 0 0 {name=l241 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 630 0 1 {name=l242 sig_type=std_logic lab=pull9}
C {lab_pin.sym} 1140 600 0 1 {name=l243 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 720 0 0 {name=MD10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 690 0 1 {name=l244 sig_type=std_logic lab=pull9}
C {lab_pin.sym} 1100 720 0 0 {name=l245 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 750 0 1 {name=l246 sig_type=std_logic lab=pull10}
C {lab_pin.sym} 1140 720 0 1 {name=l247 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 840 0 0 {name=MD11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 810 0 1 {name=l248 sig_type=std_logic lab=pull10}
C {lab_pin.sym} 1100 840 0 0 {name=l249 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 870 0 1 {name=l250 sig_type=std_logic lab=pull11}
C {lab_pin.sym} 1140 840 0 1 {name=l251 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 960 0 0 {name=MD12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 930 0 1 {name=l252 sig_type=std_logic lab=pull11}
C {lab_pin.sym} 1100 960 0 0 {name=l253 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 990 0 1 {name=l254 sig_type=std_logic lab=pull12}
C {lab_pin.sym} 1140 960 0 1 {name=l255 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1080 0 0 {name=MD13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 1050 0 1 {name=l256 sig_type=std_logic lab=pull12}
C {lab_pin.sym} 1100 1080 0 0 {name=l257 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 1110 0 1 {name=l258 sig_type=std_logic lab=pull13}
C {lab_pin.sym} 1140 1080 0 1 {name=l259 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 1070 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1200 0 0 {name=MD14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 1170 0 1 {name=l260 sig_type=std_logic lab=pull13}
C {lab_pin.sym} 1100 1200 0 0 {name=l261 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 1230 0 1 {name=l262 sig_type=std_logic lab=pull14}
C {lab_pin.sym} 1140 1200 0 1 {name=l263 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1320 0 0 {name=MD15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 1290 0 1 {name=l264 sig_type=std_logic lab=pull14}
C {lab_pin.sym} 1100 1320 0 0 {name=l265 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 1350 0 1 {name=l266 sig_type=std_logic lab=pull15}
C {lab_pin.sym} 1140 1320 0 1 {name=l267 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 1440 0 0 {name=MD16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1140 1410 0 1 {name=l268 sig_type=std_logic lab=pull15}
C {lab_pin.sym} 1100 1440 0 0 {name=l269 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1140 1470 0 1 {name=l270 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1440 0 1 {name=l271 sig_type=std_logic lab=vss}
T {0.3u/10u, 16 in series keep the injection below the release} 1210 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 0 1 {name=l272 sig_type=std_logic lab=sense}
C {lab_pin.sym} 560 30 0 1 {name=l273 sig_type=std_logic lab=vss}
T {26u x 26u, holds sense low while VDD ramps} 590 -10 0 0 0.2 0.2 {}
T {Estimated wire loads} 560 120 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 560 240 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 560 210 0 1 {name=l274 sig_type=std_logic lab=pg}
C {lab_pin.sym} 560 270 0 1 {name=l275 sig_type=std_logic lab=vss}
T {route to the core} 590 230 0 0 0.2 0.2 {}
