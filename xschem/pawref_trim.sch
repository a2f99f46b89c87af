v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_trim.sch  16:1 tap selector for the trim code
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -900 -760 0 0 0.5 0.5 {}
C {iopin.sym} -860 -700 0 0 {name=p1 lab=vdd}
C {lab_pin.sym} -860 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {iopin.sym} -860 -660 0 0 {name=p2 lab=vss}
C {lab_pin.sym} -860 -660 0 1 {name=l2 sig_type=std_logic lab=vss}
C {ipin.sym} -860 -620 0 0 {name=p3 lab=tap[15:0]}
C {lab_pin.sym} -860 -620 0 1 {name=l3 sig_type=std_logic lab=tap[15:0]}
C {ipin.sym} -860 -580 0 0 {name=p4 lab=trim[3:0]}
C {lab_pin.sym} -860 -580 0 1 {name=l4 sig_type=std_logic lab=trim[3:0]}
C {opin.sym} -860 -540 0 0 {name=p5 lab=vtrim}
C {lab_pin.sym} -860 -540 0 1 {name=l5 sig_type=std_logic lab=vtrim}
T {Complement inverters} 0 -900 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -770 0 0 {name=MP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 -800 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -770 0 0 {name=l7 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 -740 0 1 {name=l8 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 -770 0 1 {name=l9 sig_type=std_logic lab=vdd}
T {1u/0.45u, static pin, small load} 110 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -650 0 0 {name=MN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 20 -680 0 1 {name=l10 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} -20 -650 0 0 {name=l11 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 -620 0 1 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -650 0 1 {name=l13 sig_type=std_logic lab=vss}
T {0.5u/0.45u, static pin, small load} 110 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -770 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 420 -800 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -770 0 0 {name=l15 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 -740 0 1 {name=l16 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 420 -770 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {1u/0.45u, static pin, small load} 510 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -650 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 420 -680 0 1 {name=l18 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 380 -650 0 0 {name=l19 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 -620 0 1 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -650 0 1 {name=l21 sig_type=std_logic lab=vss}
T {0.5u/0.45u, static pin, small load} 510 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -770 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 820 -800 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -770 0 0 {name=l23 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 820 -740 0 1 {name=l24 sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} 820 -770 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {1u/0.45u, static pin, small load} 910 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -650 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 820 -680 0 1 {name=l26 sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} 780 -650 0 0 {name=l27 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 820 -620 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -650 0 1 {name=l29 sig_type=std_logic lab=vss}
T {0.5u/0.45u, static pin, small load} 910 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -770 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 1220 -800 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -770 0 0 {name=l31 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1220 -740 0 1 {name=l32 sig_type=std_logic lab=trim_n3}
C {lab_pin.sym} 1220 -770 0 1 {name=l33 sig_type=std_logic lab=vdd}
T {1u/0.45u, static pin, small load} 1310 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -650 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.17p as=0.17p pd=1.68u ps=1.68u}
C {lab_pin.sym} 1220 -680 0 1 {name=l34 sig_type=std_logic lab=trim_n3}
C {lab_pin.sym} 1180 -650 0 0 {name=l35 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1220 -620 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -650 0 1 {name=l37 sig_type=std_logic lab=vss}
T {0.5u/0.45u, static pin, small load} 1310 -660 0 0 0.2 0.2 {}
T {Switch tree, trim[0] switches the taps} 0 -540 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 -470 0 1 {name=l38 sig_type=std_logic lab=tap[0]}
C {lab_pin.sym} -20 -440 0 0 {name=l39 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 -410 0 1 {name=l40 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} 20 -440 0 1 {name=l41 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MS2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 -330 0 1 {name=l42 sig_type=std_logic lab=tap[1]}
C {lab_pin.sym} -20 -300 0 0 {name=l43 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 -270 0 1 {name=l44 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} 20 -300 0 1 {name=l45 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=MS3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 -190 0 1 {name=l46 sig_type=std_logic lab=tap[2]}
C {lab_pin.sym} -20 -160 0 0 {name=l47 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 -130 0 1 {name=l48 sig_type=std_logic lab=stage1_1}
C {lab_pin.sym} 20 -160 0 1 {name=l49 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -20 0 0 {name=MS4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 -50 0 1 {name=l50 sig_type=std_logic lab=tap[3]}
C {lab_pin.sym} -20 -20 0 0 {name=l51 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 10 0 1 {name=l52 sig_type=std_logic lab=stage1_1}
C {lab_pin.sym} 20 -20 0 1 {name=l53 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 120 0 0 {name=MS5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 90 0 1 {name=l54 sig_type=std_logic lab=tap[4]}
C {lab_pin.sym} -20 120 0 0 {name=l55 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 150 0 1 {name=l56 sig_type=std_logic lab=stage1_2}
C {lab_pin.sym} 20 120 0 1 {name=l57 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=MS6 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 230 0 1 {name=l58 sig_type=std_logic lab=tap[5]}
C {lab_pin.sym} -20 260 0 0 {name=l59 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 290 0 1 {name=l60 sig_type=std_logic lab=stage1_2}
C {lab_pin.sym} 20 260 0 1 {name=l61 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS7 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 370 0 1 {name=l62 sig_type=std_logic lab=tap[6]}
C {lab_pin.sym} -20 400 0 0 {name=l63 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 430 0 1 {name=l64 sig_type=std_logic lab=stage1_3}
C {lab_pin.sym} 20 400 0 1 {name=l65 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 540 0 0 {name=MS8 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 510 0 1 {name=l66 sig_type=std_logic lab=tap[7]}
C {lab_pin.sym} -20 540 0 0 {name=l67 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 570 0 1 {name=l68 sig_type=std_logic lab=stage1_3}
C {lab_pin.sym} 20 540 0 1 {name=l69 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 680 0 0 {name=MS9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 650 0 1 {name=l70 sig_type=std_logic lab=tap[8]}
C {lab_pin.sym} -20 680 0 0 {name=l71 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 710 0 1 {name=l72 sig_type=std_logic lab=stage1_4}
C {lab_pin.sym} 20 680 0 1 {name=l73 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 820 0 0 {name=MS10 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 790 0 1 {name=l74 sig_type=std_logic lab=tap[9]}
C {lab_pin.sym} -20 820 0 0 {name=l75 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 850 0 1 {name=l76 sig_type=std_logic lab=stage1_4}
C {lab_pin.sym} 20 820 0 1 {name=l77 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MS11 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 930 0 1 {name=l78 sig_type=std_logic lab=tap[10]}
C {lab_pin.sym} -20 960 0 0 {name=l79 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 990 0 1 {name=l80 sig_type=std_logic lab=stage1_5}
C {lab_pin.sym} 20 960 0 1 {name=l81 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MS12 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=tap[11]}
C {lab_pin.sym} -20 1100 0 0 {name=l83 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 1130 0 1 {name=l84 sig_type=std_logic lab=stage1_5}
C {lab_pin.sym} 20 1100 0 1 {name=l85 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1240 0 0 {name=MS13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1210 0 1 {name=l86 sig_type=std_logic lab=tap[12]}
C {lab_pin.sym} -20 1240 0 0 {name=l87 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 1270 0 1 {name=l88 sig_type=std_logic lab=stage1_6}
C {lab_pin.sym} 20 1240 0 1 {name=l89 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1380 0 0 {name=MS14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1350 0 1 {name=l90 sig_type=std_logic lab=tap[13]}
C {lab_pin.sym} -20 1380 0 0 {name=l91 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 1410 0 1 {name=l92 sig_type=std_logic lab=stage1_6}
C {lab_pin.sym} 20 1380 0 1 {name=l93 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 1370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1520 0 0 {name=MS15 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1490 0 1 {name=l94 sig_type=std_logic lab=tap[14]}
C {lab_pin.sym} -20 1520 0 0 {name=l95 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 20 1550 0 1 {name=l96 sig_type=std_logic lab=stage1_7}
C {lab_pin.sym} 20 1520 0 1 {name=l97 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1660 0 0 {name=MS16 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 20 1630 0 1 {name=l98 sig_type=std_logic lab=tap[15]}
C {lab_pin.sym} -20 1660 0 0 {name=l99 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 20 1690 0 1 {name=l100 sig_type=std_logic lab=stage1_7}
C {lab_pin.sym} 20 1660 0 1 {name=l101 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 110 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -370 0 0 {name=MS17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 -400 0 1 {name=l102 sig_type=std_logic lab=stage1_0}
C {lab_pin.sym} 380 -370 0 0 {name=l103 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 420 -340 0 1 {name=l104 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 420 -370 0 1 {name=l105 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -90 0 0 {name=MS18 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 -120 0 1 {name=l106 sig_type=std_logic lab=stage1_1}
C {lab_pin.sym} 380 -90 0 0 {name=l107 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 -60 0 1 {name=l108 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 420 -90 0 1 {name=l109 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 190 0 0 {name=MS19 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 160 0 1 {name=l110 sig_type=std_logic lab=stage1_2}
C {lab_pin.sym} 380 190 0 0 {name=l111 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 420 220 0 1 {name=l112 sig_type=std_logic lab=stage2_1}
C {lab_pin.sym} 420 190 0 1 {name=l113 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 470 0 0 {name=MS20 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 440 0 1 {name=l114 sig_type=std_logic lab=stage1_3}
C {lab_pin.sym} 380 470 0 0 {name=l115 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 500 0 1 {name=l116 sig_type=std_logic lab=stage2_1}
C {lab_pin.sym} 420 470 0 1 {name=l117 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 750 0 0 {name=MS21 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 720 0 1 {name=l118 sig_type=std_logic lab=stage1_4}
C {lab_pin.sym} 380 750 0 0 {name=l119 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 420 780 0 1 {name=l120 sig_type=std_logic lab=stage2_2}
C {lab_pin.sym} 420 750 0 1 {name=l121 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1030 0 0 {name=MS22 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 1000 0 1 {name=l122 sig_type=std_logic lab=stage1_5}
C {lab_pin.sym} 380 1030 0 0 {name=l123 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 1060 0 1 {name=l124 sig_type=std_logic lab=stage2_2}
C {lab_pin.sym} 420 1030 0 1 {name=l125 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1310 0 0 {name=MS23 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 1280 0 1 {name=l126 sig_type=std_logic lab=stage1_6}
C {lab_pin.sym} 380 1310 0 0 {name=l127 sig_type=std_logic lab=trim_n1}
C {lab_pin.sym} 420 1340 0 1 {name=l128 sig_type=std_logic lab=stage2_3}
C {lab_pin.sym} 420 1310 0 1 {name=l129 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1590 0 0 {name=MS24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 1560 0 1 {name=l130 sig_type=std_logic lab=stage1_7}
C {lab_pin.sym} 380 1590 0 0 {name=l131 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 420 1620 0 1 {name=l132 sig_type=std_logic lab=stage2_3}
C {lab_pin.sym} 420 1590 0 1 {name=l133 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 510 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -230 0 0 {name=MS25 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 -260 0 1 {name=l134 sig_type=std_logic lab=stage2_0}
C {lab_pin.sym} 780 -230 0 0 {name=l135 sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} 820 -200 0 1 {name=l136 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 820 -230 0 1 {name=l137 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 910 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 330 0 0 {name=MS26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 300 0 1 {name=l138 sig_type=std_logic lab=stage2_1}
C {lab_pin.sym} 780 330 0 0 {name=l139 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 820 360 0 1 {name=l140 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 820 330 0 1 {name=l141 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 910 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 890 0 0 {name=MS27 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 860 0 1 {name=l142 sig_type=std_logic lab=stage2_2}
C {lab_pin.sym} 780 890 0 0 {name=l143 sig_type=std_logic lab=trim_n2}
C {lab_pin.sym} 820 920 0 1 {name=l144 sig_type=std_logic lab=stage3_1}
C {lab_pin.sym} 820 890 0 1 {name=l145 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 910 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1450 0 0 {name=MS28 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 820 1420 0 1 {name=l146 sig_type=std_logic lab=stage2_3}
C {lab_pin.sym} 780 1450 0 0 {name=l147 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 820 1480 0 1 {name=l148 sig_type=std_logic lab=stage3_1}
C {lab_pin.sym} 820 1450 0 1 {name=l149 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 910 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 50 0 0 {name=MS29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 20 0 1 {name=l150 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 1180 50 0 0 {name=l151 sig_type=std_logic lab=trim_n3}
C {lab_pin.sym} 1220 80 0 1 {name=l152 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 1220 50 0 1 {name=l153 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 1310 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1170 0 0 {name=MS30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1220 1140 0 1 {name=l154 sig_type=std_logic lab=stage3_1}
C {lab_pin.sym} 1180 1170 0 0 {name=l155 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1220 1200 0 1 {name=l156 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 1220 1170 0 1 {name=l157 sig_type=std_logic lab=vss}
T {4u/0.45u, 0.6k, path below 3k} 1310 1160 0 0 0.2 0.2 {}
T {Estimated wire loads} 1700 -540 0 0 0.5 0.5 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -420 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1720 -450 0 1 {name=l158 sig_type=std_logic lab=vtrim}
C {lab_pin.sym} 1720 -390 0 1 {name=l159 sig_type=std_logic lab=vss}
T {route to the buffer input} 1750 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -300 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1720 -330 0 1 {name=l160 sig_type=std_logic lab=trim_n0}
C {lab_pin.sym} 1720 -270 0 1 {name=l161 sig_type=std_logic lab=vss}
T {gate line along eight switches} 1750 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1720 -180 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1720 -210 0 1 {name=l162 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 1720 -150 0 1 {name=l163 sig_type=std_logic lab=vss}
T {gate line along eight switches} 1750 -190 0 0 0.2 0.2 {}
