v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawref_buffer  two-stage Miller buffer, gain 23/20} -1000 -760 0 0 0.5 0.5 {}
T {Ports} -1000 -640 0 0 0.4 0.4 {}
C {iopin.sym} -880 -560 0 0 {name=p8 lab=vdd}
C {lab_pin.sym} -880 -560 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {iopin.sym} -880 -510 0 0 {name=p10 lab=vss}
C {lab_pin.sym} -880 -510 0 1 {name=l11 sig_type=std_logic lab=vss}
C {ipin.sym} -880 -460 0 0 {name=p12 lab=pg}
C {lab_pin.sym} -880 -460 0 0 {name=l13 sig_type=std_logic lab=pg}
C {ipin.sym} -880 -410 0 0 {name=p14 lab=pc}
C {lab_pin.sym} -880 -410 0 0 {name=l15 sig_type=std_logic lab=pc}
C {ipin.sym} -880 -360 0 0 {name=p16 lab=inp}
C {lab_pin.sym} -880 -360 0 0 {name=l17 sig_type=std_logic lab=inp}
C {ipin.sym} -880 -310 0 0 {name=p18 lab=inn}
C {lab_pin.sym} -880 -310 0 0 {name=l19 sig_type=std_logic lab=inn}
C {iopin.sym} -880 -260 0 0 {name=p20 lab=fb}
C {lab_pin.sym} -880 -260 0 1 {name=l21 sig_type=std_logic lab=fb}
C {opin.sym} -880 -210 0 0 {name=p22 lab=out}
C {lab_pin.sym} -880 -210 0 1 {name=l23 sig_type=std_logic lab=out}
T {inn and fb are tied at the top level.
They are separate ports so a testbench
can break the loop between them.} -1000 -120 0 0 0.25 0.25 {}
T {First stage} -400 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -640 0 0 {name=MTAIL l=10u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {lab_pin.sym} -130 -670 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -170 -640 0 0 {name=l28 sig_type=std_logic lab=pg}
C {lab_pin.sym} -130 -610 0 1 {name=l29 sig_type=std_logic lab=tailc}
C {lab_pin.sym} -130 -640 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {tail 8 uA, one core mirror unit} -210 -590 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 -460 0 0 {name=MTAILC l=3u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=4.56p as=6.36p pd=25.52u ps=38.12u}
C {lab_pin.sym} -130 -490 0 1 {name=l33 sig_type=std_logic lab=tailc}
C {lab_pin.sym} -170 -460 0 0 {name=l34 sig_type=std_logic lab=pc}
C {lab_pin.sym} -130 -430 0 1 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} -130 -460 0 1 {name=l36 sig_type=std_logic lab=tailc}
T {tail cascode, core MPC unit,
own n-well} -210 -410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -220 0 0 {name=M1 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=76p as=83.5p pd=406.1u ps=456.7u}
C {lab_pin.sym} -280 -250 0 1 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} -320 -220 0 0 {name=l40 sig_type=std_logic lab=inp}
C {lab_pin.sym} -280 -190 0 1 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} -280 -220 0 1 {name=l42 sig_type=std_logic lab=tail}
T {pair, weak inversion at 4 uA,
800 um2 for 1/f and offset} -360 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 50 -220 0 0 {name=M2 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=76p as=83.5p pd=406.1u ps=456.7u}
C {lab_pin.sym} 70 -250 0 1 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} 30 -220 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 70 -190 0 1 {name=l47 sig_type=std_logic lab=mir}
C {lab_pin.sym} 70 -220 0 1 {name=l48 sig_type=std_logic lab=tail}
T {pair, same as M1} -10 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 40 0 0 {name=M3 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} -280 10 0 1 {name=l51 sig_type=std_logic lab=x}
C {lab_pin.sym} -320 40 0 0 {name=l52 sig_type=std_logic lab=mir}
C {lab_pin.sym} -280 70 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -280 40 0 1 {name=l54 sig_type=std_logic lab=vss}
T {mirror load, long L
keeps gm4 far below gm1} -360 90 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 50 40 0 0 {name=M4 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 70 10 0 1 {name=l57 sig_type=std_logic lab=mir}
C {lab_pin.sym} 30 40 0 0 {name=l58 sig_type=std_logic lab=mir}
C {lab_pin.sym} 70 70 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 70 40 0 1 {name=l60 sig_type=std_logic lab=vss}
T {mirror diode, same as M3} -10 90 0 0 0.2 0.2 {layer=4}
T {Second stage} 400 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -640 0 0 {name=MLOAD l=10u w=40u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=8.8p as=8.8p pd=50.2u ps=50.2u}
C {lab_pin.sym} 1020 -670 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -640 0 0 {name=l65 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1020 -610 0 1 {name=l66 sig_type=std_logic lab=loadc}
C {lab_pin.sym} 1020 -640 0 1 {name=l67 sig_type=std_logic lab=vdd}
T {load 10 uA, five fingers
of the core unit's four} 940 -590 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -460 0 0 {name=MLOADC l=3u w=30u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.6p as=6.6p pd=38.2u ps=38.2u}
C {lab_pin.sym} 1020 -490 0 1 {name=l70 sig_type=std_logic lab=loadc}
C {lab_pin.sym} 980 -460 0 0 {name=l71 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1020 -430 0 1 {name=l72 sig_type=std_logic lab=out}
C {lab_pin.sym} 1020 -460 0 1 {name=l73 sig_type=std_logic lab=loadc}
T {load cascode, five fingers
of the core MPC, own n-well} 940 -410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 40 0 0 {name=M5 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 1020 10 0 1 {name=l76 sig_type=std_logic lab=out}
C {lab_pin.sym} 980 40 0 0 {name=l77 sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 70 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 40 0 1 {name=l79 sig_type=std_logic lab=vss}
T {weak inversion at 8 uA
for gm2 near 150 uS} 940 90 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/rppd.sym} 400 -220 0 0 {name=RZ w=1e-6 l=46e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -250 0 1 {name=l82 sig_type=std_logic lab=x}
C {lab_pin.sym} 400 -190 0 1 {name=l83 sig_type=std_logic lab=zc}
T {nulling resistor,
near (1 + CL/Cc)/gm2} 340 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 40 0 0 {name=CC1 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 10 0 1 {name=l86 sig_type=std_logic lab=zc}
C {lab_pin.sym} 400 70 0 1 {name=l87 sig_type=std_logic lab=out}
T {Cc in 4 parts below
the 5625 um2 MIM limit} 340 90 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 530 40 0 0 {name=CC2 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 530 10 0 1 {name=l90 sig_type=std_logic lab=zc}
C {lab_pin.sym} 530 70 0 1 {name=l91 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 660 40 0 0 {name=CC3 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 10 0 1 {name=l93 sig_type=std_logic lab=zc}
C {lab_pin.sym} 660 70 0 1 {name=l94 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 790 40 0 0 {name=CC4 model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 790 10 0 1 {name=l96 sig_type=std_logic lab=zc}
C {lab_pin.sym} 790 70 0 1 {name=l97 sig_type=std_logic lab=out}
C {sg13g2_pr/cap_cmim.sym} 1250 -220 0 0 {name=CFF model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 -250 0 1 {name=l99 sig_type=std_logic lab=out}
C {lab_pin.sym} 1250 -190 0 1 {name=l100 sig_type=std_logic lab=fb}
T {cancels the fb pole
of the M2 gate} 1190 -170 0 0 0.2 0.2 {layer=4}
T {Clamp on x} 1500 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -640 0 0 {name=MCB l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 1520 -670 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -640 0 0 {name=l105 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1520 -610 0 1 {name=l106 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1520 -640 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {2 uA, a quarter of
the core unit} 1440 -590 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -460 0 0 {name=MCR2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 1520 -490 0 1 {name=l110 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1480 -460 0 0 {name=l111 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1520 -430 0 1 {name=l112 sig_type=std_logic lab=vreplica}
C {lab_pin.sym} 1520 -460 0 1 {name=l113 sig_type=std_logic lab=vss}
T {4x MCL, so MCL carries
a sixteenth of 2 uA in use} 1440 -410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -220 0 0 {name=MCR1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 1520 -250 0 1 {name=l116 sig_type=std_logic lab=vreplica}
C {lab_pin.sym} 1480 -220 0 0 {name=l117 sig_type=std_logic lab=vreplica}
C {lab_pin.sym} 1520 -190 0 1 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -220 0 1 {name=l119 sig_type=std_logic lab=vss}
T {copy of M5 at a quarter
of its current density} 1440 -170 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -460 0 0 {name=MCL l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 1820 -490 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -460 0 0 {name=l123 sig_type=std_logic lab=vclamp}
C {lab_pin.sym} 1820 -430 0 1 {name=l124 sig_type=std_logic lab=x}
C {lab_pin.sym} 1820 -460 0 1 {name=l125 sig_type=std_logic lab=vss}
T {follower, holds x near
the M5 threshold} 1740 -410 0 0 0.2 0.2 {layer=4}
T {The first stage pulls x to VSS while the output is below its target, which
cuts M5 off. Once the output arrives, x must climb back by a whole VGS
and drags the output up through Cc, by up to 0.36 V at power-up.
MCL keeps x within about 150 mV of the point where M5 conducts.} 1500 -60 0 0 0.2 0.2 {}
T {Feedback divider, 23 identical rppd units} -1000 220 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} -950 360 0 0 {name=RF1 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -950 330 0 1 {name=l130 sig_type=std_logic lab=out}
C {lab_pin.sym} -950 390 0 1 {name=l131 sig_type=std_logic lab=div1}
C {sg13g2_pr/rppd.sym} -820 360 0 0 {name=RF2 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -820 330 0 1 {name=l133 sig_type=std_logic lab=div1}
C {lab_pin.sym} -820 390 0 1 {name=l134 sig_type=std_logic lab=div2}
C {sg13g2_pr/rppd.sym} -690 360 0 0 {name=RF3 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -690 330 0 1 {name=l136 sig_type=std_logic lab=div2}
C {lab_pin.sym} -690 390 0 1 {name=l137 sig_type=std_logic lab=fb}
C {sg13g2_pr/rppd.sym} -560 360 0 0 {name=RG1 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 330 0 1 {name=l139 sig_type=std_logic lab=fb}
C {lab_pin.sym} -560 390 0 1 {name=l140 sig_type=std_logic lab=div3}
C {sg13g2_pr/rppd.sym} -430 360 0 0 {name=RG2 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -430 330 0 1 {name=l142 sig_type=std_logic lab=div3}
C {lab_pin.sym} -430 390 0 1 {name=l143 sig_type=std_logic lab=div4}
C {sg13g2_pr/rppd.sym} -300 360 0 0 {name=RG3 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 330 0 1 {name=l145 sig_type=std_logic lab=div4}
C {lab_pin.sym} -300 390 0 1 {name=l146 sig_type=std_logic lab=div5}
C {sg13g2_pr/rppd.sym} -170 360 0 0 {name=RG4 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -170 330 0 1 {name=l148 sig_type=std_logic lab=div5}
C {lab_pin.sym} -170 390 0 1 {name=l149 sig_type=std_logic lab=div6}
C {sg13g2_pr/rppd.sym} -40 360 0 0 {name=RG5 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 330 0 1 {name=l151 sig_type=std_logic lab=div6}
C {lab_pin.sym} -40 390 0 1 {name=l152 sig_type=std_logic lab=div7}
C {sg13g2_pr/rppd.sym} 90 360 0 0 {name=RG6 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 90 330 0 1 {name=l154 sig_type=std_logic lab=div7}
C {lab_pin.sym} 90 390 0 1 {name=l155 sig_type=std_logic lab=div8}
C {sg13g2_pr/rppd.sym} 220 360 0 0 {name=RG7 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 330 0 1 {name=l157 sig_type=std_logic lab=div8}
C {lab_pin.sym} 220 390 0 1 {name=l158 sig_type=std_logic lab=div9}
C {sg13g2_pr/rppd.sym} 350 360 0 0 {name=RG8 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 330 0 1 {name=l160 sig_type=std_logic lab=div9}
C {lab_pin.sym} 350 390 0 1 {name=l161 sig_type=std_logic lab=div10}
C {sg13g2_pr/rppd.sym} 480 360 0 0 {name=RG9 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 480 330 0 1 {name=l163 sig_type=std_logic lab=div10}
C {lab_pin.sym} 480 390 0 1 {name=l164 sig_type=std_logic lab=div11}
C {sg13g2_pr/rppd.sym} -950 580 0 0 {name=RG10 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -950 550 0 1 {name=l166 sig_type=std_logic lab=div11}
C {lab_pin.sym} -950 610 0 1 {name=l167 sig_type=std_logic lab=div12}
C {sg13g2_pr/rppd.sym} -820 580 0 0 {name=RG11 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -820 550 0 1 {name=l169 sig_type=std_logic lab=div12}
C {lab_pin.sym} -820 610 0 1 {name=l170 sig_type=std_logic lab=div13}
C {sg13g2_pr/rppd.sym} -690 580 0 0 {name=RG12 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -690 550 0 1 {name=l172 sig_type=std_logic lab=div13}
C {lab_pin.sym} -690 610 0 1 {name=l173 sig_type=std_logic lab=div14}
C {sg13g2_pr/rppd.sym} -560 580 0 0 {name=RG13 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -560 550 0 1 {name=l175 sig_type=std_logic lab=div14}
C {lab_pin.sym} -560 610 0 1 {name=l176 sig_type=std_logic lab=div15}
C {sg13g2_pr/rppd.sym} -430 580 0 0 {name=RG14 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -430 550 0 1 {name=l178 sig_type=std_logic lab=div15}
C {lab_pin.sym} -430 610 0 1 {name=l179 sig_type=std_logic lab=div16}
C {sg13g2_pr/rppd.sym} -300 580 0 0 {name=RG15 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -300 550 0 1 {name=l181 sig_type=std_logic lab=div16}
C {lab_pin.sym} -300 610 0 1 {name=l182 sig_type=std_logic lab=div17}
C {sg13g2_pr/rppd.sym} -170 580 0 0 {name=RG16 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -170 550 0 1 {name=l184 sig_type=std_logic lab=div17}
C {lab_pin.sym} -170 610 0 1 {name=l185 sig_type=std_logic lab=div18}
C {sg13g2_pr/rppd.sym} -40 580 0 0 {name=RG17 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -40 550 0 1 {name=l187 sig_type=std_logic lab=div18}
C {lab_pin.sym} -40 610 0 1 {name=l188 sig_type=std_logic lab=div19}
C {sg13g2_pr/rppd.sym} 90 580 0 0 {name=RG18 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 90 550 0 1 {name=l190 sig_type=std_logic lab=div19}
C {lab_pin.sym} 90 610 0 1 {name=l191 sig_type=std_logic lab=div20}
C {sg13g2_pr/rppd.sym} 220 580 0 0 {name=RG19 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 550 0 1 {name=l193 sig_type=std_logic lab=div20}
C {lab_pin.sym} 220 610 0 1 {name=l194 sig_type=std_logic lab=div21}
C {sg13g2_pr/rppd.sym} 350 580 0 0 {name=RG20 w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 350 550 0 1 {name=l196 sig_type=std_logic lab=div21}
C {lab_pin.sym} 350 610 0 1 {name=l197 sig_type=std_logic lab=vss}
T {every unit w=1u l=96u, 24.9 kOhm, 2 uA in the string} -1000 800 0 0 0.25 0.25 {}
T {Wire load estimates} 950 220 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 1000 360 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1000 330 0 1 {name=l201 sig_type=std_logic lab=out}
C {lab_pin.sym} 1000 390 0 1 {name=l202 sig_type=std_logic lab=vss}
T {route to pin} 960 410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1150 360 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1150 330 0 1 {name=l205 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1150 390 0 1 {name=l206 sig_type=std_logic lab=vss}
T {divider span} 1110 410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1300 360 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1300 330 0 1 {name=l209 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1300 390 0 1 {name=l210 sig_type=std_logic lab=vss}
T {route from trim} 1260 410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1450 360 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1450 330 0 1 {name=l213 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1450 390 0 1 {name=l214 sig_type=std_logic lab=vss}
T {route from core} 1410 410 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1000 580 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 550 0 1 {name=l217 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1000 610 0 1 {name=l218 sig_type=std_logic lab=vss}
T {route from core} 960 630 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1150 580 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1150 550 0 1 {name=l221 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1150 610 0 1 {name=l222 sig_type=std_logic lab=vss}
T {pair sources} 1110 630 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1300 580 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1300 550 0 1 {name=l225 sig_type=std_logic lab=x}
C {lab_pin.sym} 1300 610 0 1 {name=l226 sig_type=std_logic lab=vss}
T {to M5 and Cc} 1260 630 0 0 0.2 0.2 {layer=4}
C {sg13g2_pr/cap_cpara.sym} 1450 580 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1450 550 0 1 {name=l229 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1450 610 0 1 {name=l230 sig_type=std_logic lab=vss}
T {M3, M4 gates} 1410 630 0 0 0.2 0.2 {layer=4}
