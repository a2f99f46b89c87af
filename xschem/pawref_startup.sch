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
T {Start-up} -160 -510 0 0 0.6 0.6 {}
T {The sink is always on, so a core that stops at any time is restarted and the
operating point has one solution. The copy outruns the sink at 0.04 to 0.27 of the
running core current, and kick then releases pg.} -160 -460 0 0 0.3 0.3 {}
T {quarter of the
core unit} -150 -250 0 0 0.25 0.25 {layer=4}
T {48 in series,
about 0.2 uA} -150 -40 0 0 0.25 0.25 {layer=4}
T {short and narrow,
no static current} 380 -100 0 0 0.25 0.25 {layer=4}
T {16 in series keep the
injection below the release} 560 -60 0 0 0.25 0.25 {layer=4}
T {holds sense low
while VDD ramps} 200 -60 0 0 0.25 0.25 {layer=4}
T {route to
the core} 880 -60 0 0 0.25 0.25 {layer=4}
N -160 -380 20 -380 {lab=vdd}
N 20 -380 340 -380 {lab=vdd}
N -160 40 180 40 {lab=vss}
N 180 40 340 40 {lab=vss}
N 340 40 860 40 {lab=vss}
N 20 -380 20 -330 {lab=vdd}
N 20 -300 30 -300 {lab=vdd}
N 30 -330 30 -300 {lab=vdd}
N 20 -330 30 -330 {lab=vdd}
N 20 -170 20 -150 {lab=sense,sink[1..47] bus=true}
N 20 -90 20 -70 {lab=sink[1..47],vss bus=true}
N 20 -270 20 -220 {lab=sense}
N 20 -220 180 -220 {lab=sense}
N 180 -220 300 -220 {lab=sense}
N 340 -380 340 -310 {lab=vdd}
N 340 -280 350 -280 {lab=vdd}
N 350 -310 350 -280 {lab=vdd}
N 340 -310 350 -310 {lab=vdd}
N 340 -130 340 40 {lab=vss}
N 340 -160 350 -160 {lab=vss}
N 350 -160 350 -130 {lab=vss}
N 340 -130 350 -130 {lab=vss}
N 300 -280 300 -220 {lab=sense}
N 300 -220 300 -160 {lab=sense}
N 340 -250 340 -220 {lab=kick}
N 340 -220 340 -190 {lab=kick}
N 340 -220 500 -220 {lab=kick}
N 680 -170 680 -150 {lab=pg,pull[1..15] bus=true}
N 680 -90 680 -70 {lab=pull[1..15],vss bus=true}
N 180 -220 180 -180 {lab=sense}
N 180 -120 180 40 {lab=vss}
N 860 -300 1000 -300 {lab=pg}
N 860 -300 860 -150 {lab=pg}
N 860 -90 860 40 {lab=vss}
C {iopin.sym} -160 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 40 0 1 {name=p2 lab=vss}
C {iopin.sym} 1000 -300 0 0 {name=p3 lab=pg}
C {lab_wire.sym} -100 -380 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -100 40 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPC l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.7u ps=16.7u}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -120 0 0 {name=MK[1..48] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 -170 0 1 {name=l7 sig_type=std_logic lab=sense,sink[1..47]}
C {lab_pin.sym} 20 -70 0 1 {name=l8 sig_type=std_logic lab=sink[1..47],vss}
C {lab_pin.sym} -20 -120 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_wire.sym} 100 -220 0 0 {name=l11 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -280 0 0 {name=MPI l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -160 0 0 {name=MNI l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 500 -220 0 1 {name=l12 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -120 0 0 {name=MD[1..16] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 680 -170 0 1 {name=l13 sig_type=std_logic lab=pg,pull[1..15]}
C {lab_pin.sym} 680 -70 0 1 {name=l14 sig_type=std_logic lab=pull[1..15],vss}
C {lab_pin.sym} 640 -120 0 0 {name=l15 sig_type=std_logic lab=kick}
C {lab_pin.sym} 680 -120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 180 -150 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 860 -120 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
