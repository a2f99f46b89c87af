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
T {Trim tap selector} -560 -650 0 0 0.6 0.6 {}
T {A tree of NMOS switches picks one of the 16 kR taps, so no switch carries the output branch
current. trim[0] selects between neighbouring taps, trim[3] between the two halves of kR.
The select lines and their complements come rail to rail from the pin stages.} -560 -590 0 0 0.3 0.3 {}
T {4u/0.45u switches of 0.6 kOhm,
under 3 kOhm along the path} -20 -460 0 0 0.25 0.25 {layer=4}
T {route to the buffer} 1240 410 0 0 0.25 0.25 {layer=4}
T {holds vtrim while a tree stage
changes over, against the charge
of the switches' gates, 5 pF} 1450 350 0 0 0.25 0.25 {layer=4}
T {gate lines along
eight switches} -540 150 0 0 0.25 0.25 {layer=4}
N -560 -460 -480 -460 {lab=vdd}
N -560 420 -480 420 {lab=vss}
N -480 420 -360 420 {lab=vss}
N -360 420 -200 420 {lab=vss}
N -200 420 1220 420 {lab=vss}
N -560 -360 -440 -360 {lab=tap[15:0] bus=true}
N -560 -180 -460 -180 {lab=trim[3:0] bus=true}
N -560 -100 -460 -100 {lab=trim_n[3:0] bus=true}
N 120 -360 120 -330 {lab=tap[0:14:2] bus=true}
N 120 -270 120 -230 {lab=stage1_[0..7] bus=true}
N 290 -360 290 -330 {lab=tap[1:15:2] bus=true}
N 290 -270 290 -230 {lab=stage1_[0..7] bus=true}
N 120 -230 290 -230 {lab=stage1_[0..7] bus=true}
N 290 -230 400 -230 {lab=stage1_[0..7] bus=true}
N 420 -180 420 -150 {lab=stage1_[0..6..2] bus=true}
N 420 -90 420 -50 {lab=stage2_[0..3] bus=true}
N 590 -180 590 -150 {lab=stage1_[1..7..2] bus=true}
N 590 -90 590 -50 {lab=stage2_[0..3] bus=true}
N 420 -50 590 -50 {lab=stage2_[0..3] bus=true}
N 590 -50 700 -50 {lab=stage2_[0..3] bus=true}
N 720 0 720 30 {lab=stage2_[0..2..2] bus=true}
N 720 90 720 130 {lab=stage3_[0..1] bus=true}
N 890 0 890 30 {lab=stage2_[1..3..2] bus=true}
N 890 90 890 130 {lab=stage3_[0..1] bus=true}
N 720 130 890 130 {lab=stage3_[0..1] bus=true}
N 890 130 1000 130 {lab=stage3_[0..1] bus=true}
N 1020 180 1020 210 {lab=stage3_0}
N 1020 270 1020 310 {lab=vtrim}
N 1190 180 1190 210 {lab=stage3_1}
N 1190 270 1190 310 {lab=vtrim}
N 1020 310 1190 310 {lab=vtrim}
N 1190 310 1220 310 {lab=vtrim}
N 1220 310 1340 310 {lab=vtrim}
N 1220 310 1220 340 {lab=vtrim}
N 1220 400 1220 420 {lab=vss}
N 1220 340 1420 340 {lab=vtrim}
N 1420 400 1420 420 {lab=vss}
N 1220 420 1420 420 {lab=vss}
N -360 240 -360 270 {lab=trim_n[0]}
N -360 330 -360 420 {lab=vss}
N -480 240 -480 270 {lab=trim[0]}
N -480 330 -480 420 {lab=vss}
C {iopin.sym} -560 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -560 420 0 1 {name=p2 lab=vss}
C {ipin.sym} -560 -360 0 0 {name=p3 lab=tap[15:0]}
C {ipin.sym} -560 -180 0 0 {name=p4 lab=trim[3:0]}
C {ipin.sym} -560 -100 0 0 {name=p6 lab=trim_n[3:0]}
C {lab_pin.sym} -460 -180 0 1 {name=l9 sig_type=std_logic lab=trim[3:0]}
C {lab_pin.sym} -460 -100 0 1 {name=l10 sig_type=std_logic lab=trim_n[3:0]}
C {opin.sym} 1340 310 0 0 {name=p5 lab=vtrim}
C {lab_wire.sym} -480 -460 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -520 420 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 -360 0 1 {name=l8 sig_type=std_logic lab=tap[15:0]}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -300 0 0 {name=MS[1..15..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 120 -360 0 1 {name=l11 sig_type=std_logic lab=tap[0:14:2]}
C {lab_pin.sym} 80 -300 0 0 {name=l12 sig_type=std_logic lab=trim_n[0]}
C {lab_pin.sym} 120 -300 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 270 -300 0 0 {name=MS[2..16..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 290 -360 0 1 {name=l14 sig_type=std_logic lab=tap[1:15:2]}
C {lab_pin.sym} 250 -300 0 0 {name=l15 sig_type=std_logic lab=trim[0]}
C {lab_pin.sym} 290 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 -230 0 1 {name=l17 sig_type=std_logic lab=stage1_[0..7]}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -120 0 0 {name=MS[17..23..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 420 -180 0 1 {name=l18 sig_type=std_logic lab=stage1_[0..6..2]}
C {lab_pin.sym} 380 -120 0 0 {name=l19 sig_type=std_logic lab=trim_n[1]}
C {lab_pin.sym} 420 -120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 570 -120 0 0 {name=MS[18..24..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 590 -180 0 1 {name=l21 sig_type=std_logic lab=stage1_[1..7..2]}
C {lab_pin.sym} 550 -120 0 0 {name=l22 sig_type=std_logic lab=trim[1]}
C {lab_pin.sym} 590 -120 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -50 0 1 {name=l24 sig_type=std_logic lab=stage2_[0..3]}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 60 0 0 {name=MS[25..27..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 720 0 0 1 {name=l25 sig_type=std_logic lab=stage2_[0..2..2]}
C {lab_pin.sym} 680 60 0 0 {name=l26 sig_type=std_logic lab=trim_n[2]}
C {lab_pin.sym} 720 60 0 1 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 870 60 0 0 {name=MS[26..28..2] l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 890 0 0 1 {name=l28 sig_type=std_logic lab=stage2_[1..3..2]}
C {lab_pin.sym} 850 60 0 0 {name=l29 sig_type=std_logic lab=trim[2]}
C {lab_pin.sym} 890 60 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 130 0 1 {name=l31 sig_type=std_logic lab=stage3_[0..1]}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 240 0 0 {name=MS29 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1020 180 0 1 {name=l32 sig_type=std_logic lab=stage3_0}
C {lab_pin.sym} 980 240 0 0 {name=l33 sig_type=std_logic lab=trim_n[3]}
C {lab_pin.sym} 1020 240 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1170 240 0 0 {name=MS30 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1190 180 0 1 {name=l35 sig_type=std_logic lab=stage3_1}
C {lab_pin.sym} 1150 240 0 0 {name=l36 sig_type=std_logic lab=trim[3]}
C {lab_pin.sym} 1190 240 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1220 370 0 0 {name=C1 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1420 370 0 0 {name=CH model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -360 300 0 0 {name=C2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -360 240 0 1 {name=l38 sig_type=std_logic lab=trim_n[0]}
C {sg13g2_pr/cap_cpara.sym} -480 300 0 0 {name=C3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} -480 240 0 1 {name=l39 sig_type=std_logic lab=trim[0]}
