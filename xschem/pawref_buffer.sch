v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_buffer.sch  two-stage class-AB buffer with gain 23/20
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {A PMOS pair with a mirror load drives x, the gate of M5. MABN and MABP pass a copy of the
core current from xp, the gate of MPO, to x, with their gates held by the two diode stacks, so
the gate-source voltages of M5 and MABN, and of MPO and MABP, add up to fixed sums. The output
devices idle at a set current, and neither is cut off while the other drives the load.
CC and CCP, each with a nulling resistor, compensate the loop with the output bare, one on
each output gate, because the pair leaves xp a high impedance while MPO sources the load.
With CEXT high SWC and SWP open, and the output is not stable with an external capacitor.
inn and fb are tied at the top level and kept apart here,
so a testbench can break the loop between them.} -260 -740 0 0 0.3 0.3 {}
T {output PMOS, 20u fingers,
idles at 5 uA and sources 1 mA
at slow_cold} 830 -460 0 0 0.25 0.25 {layer=4}
T {one core finger, 2 uA} 420 -520 0 0 0.25 0.25 {layer=4}
T {matched to MBN2} 380 -330 0 0 0.25 0.25 {layer=4}
T {matched to MBP2} 660 -320 0 0 0.25 0.25 {layer=4}
T {half of M3 on the mirror,
takes MIB1's 2 uA} 400 -60 0 0 0.25 0.25 {layer=4}
T {MIM units under the
5625 um2 limit} 380 40 0 0 0.25 0.25 {layer=4}
T {opens with CEXT high} 630 150 0 0 0.25 0.25 {layer=4}
T {opens with CEXT high} 840 -200 0 0 0.25 0.25 {layer=4}
T {idles at 3 uA,
sinks 100 uA} 950 240 0 0 0.25 0.25 {layer=4}
T {Class-AB bias} 1680 -630 0 0 0.4 0.4 {}
T {half a core
finger, 1 uA} 1580 -500 0 0 0.25 0.25 {layer=4}
T {M5 at 1 uA:
sets M5 to 3 uA} 1580 -190 0 0 0.25 0.25 {layer=4}
T {MPO at 1 uA:
sets MPO to 5 uA} 1880 -500 0 0 0.25 0.25 {layer=4}
T {copy of MBN1, 1 uA} 1880 -250 0 0 0.25 0.25 {layer=4}
T {Output buffer} -260 -750 0 0 0.6 0.6 {}
T {one core mirror
unit, 8 uA} 330 -490 0 0 0.25 0.25 {layer=4}
T {core cascode unit,
own n-well} 330 -390 0 0 0.25 0.25 {layer=4}
T {800 um2 in weak inversion at 4 uA,
for 1/f noise and offset} 360 -300 0 0 0.25 0.25 {layer=4}
T {long L keeps gm4
far below gm1} 330 20 0 0 0.25 0.25 {layer=4}
T {cancels the pole
at the M2 gate} 1080 -50 0 0 0.25 0.25 {layer=4}
T {Clamp on x} 1140 -630 0 0 0.4 0.4 {}
T {sixteenth of the
core unit, 0.5 uA} 1330 -500 0 0 0.25 0.25 {layer=4}
T {four times MCL} 1330 -360 0 0 0.25 0.25 {layer=4}
T {M5 at a sixteenth of
its current density} 1330 -250 0 0 0.25 0.25 {layer=4}
T {follower on x} 1580 -360 0 0 0.25 0.25 {layer=4}
T {The first stage pulls x to VSS while the output is low, which cuts
M5 off. When the output arrives, x climbs back a whole VGS and
drags the output up through Cc, by up to 0.36 V at power-up. MCL
holds x about 230 mV below its running level. Closer, MCL conducts
in normal operation and loads x: at 2 uA of bias it drew 78 nA and
cost 24 dB of loop gain. At 0.5 uA it draws about 2 nA, which keeps
x clear of the clamp while MPO sources 1 mA at slow_cold.} 1330 -180 0 0 0.25 0.25 {}
T {Feedback divider} 1140 80 0 0 0.4 0.4 {}
T {23 identical units, 2 uA in the string} 1140 290 0 0 0.25 0.25 {layer=4}
T {Estimated wire loads} -260 400 0 0 0.4 0.4 {}
T {route to pin} -180 600 0 0 0.25 0.25 {layer=4}
T {divider span} 20 600 0 0 0.25 0.25 {layer=4}
T {route from trim} 220 600 0 0 0.25 0.25 {layer=4}
T {route from core} 420 600 0 0 0.25 0.25 {layer=4}
T {route from core} 620 600 0 0 0.25 0.25 {layer=4}
T {pair sources} 820 600 0 0 0.25 0.25 {layer=4}
T {to M5 and Cc} 1020 600 0 0 0.25 0.25 {layer=4}
T {M3, M4 gates} 1220 600 0 0 0.25 0.25 {layer=4}
N 200 -560 580 -560 {lab=vdd}
N 580 -560 800 -560 {lab=vdd}
N 800 -560 800 -410 {lab=vdd}
N 800 -380 810 -380 {lab=vdd}
N 810 -410 810 -380 {lab=vdd}
N 800 -410 810 -410 {lab=vdd}
N 800 -350 800 -120 {lab=out}
N 800 -120 800 -80 {lab=out}
N 800 0 800 140 {lab=out}
N 800 140 800 190 {lab=out}
N 580 -560 580 -510 {lab=vdd}
N 580 -480 590 -480 {lab=vdd}
N 590 -510 590 -480 {lab=vdd}
N 580 -510 590 -510 {lab=vdd}
N 580 -450 580 -380 {lab=xp}
N 580 -380 580 -290 {lab=xp}
N 540 -290 580 -290 {lab=xp}
N 580 -290 620 -290 {lab=xp}
N 580 -380 720 -380 {lab=xp}
N 720 -380 760 -380 {lab=xp}
N 720 -380 720 -360 {lab=xp}
N 540 -230 580 -230 {lab=x}
N 580 -230 620 -230 {lab=x}
N 580 -230 580 -150 {lab=x}
N 420 -150 580 -150 {lab=x}
N 540 -260 560 -260 {lab=vss}
N 620 -260 600 -260 {lab=vdd}
N 580 -120 590 -120 {lab=vss}
N 590 -120 590 -90 {lab=vss}
N 580 -90 590 -90 {lab=vss}
N 540 60 540 80 {lab=sn}
N 540 80 600 80 {lab=sn}
N 600 140 800 140 {lab=out}
N 600 110 620 110 {lab=vss}
N 720 -300 720 -270 {lab=zcp}
N 720 -210 760 -210 {lab=sp}
N 760 -210 760 -180 {lab=sp}
N 760 -120 800 -120 {lab=out}
N 760 -150 780 -150 {lab=vss}
N 1720 -450 1720 -410 {lab=sbc}
N 1720 -380 1730 -380 {lab=sbc}
N 1730 -410 1730 -380 {lab=sbc}
N 1720 -410 1730 -410 {lab=sbc}
N 1720 -350 1720 -300 {lab=vbn}
N 1720 -300 1720 -290 {lab=vbn}
N 1680 -300 1720 -300 {lab=vbn}
N 1680 -300 1680 -260 {lab=vbn}
N 1720 -260 1740 -260 {lab=vss}
N 1720 -230 1720 -210 {lab=vn1}
N 1720 -210 1720 -200 {lab=vn1}
N 1680 -210 1720 -210 {lab=vn1}
N 1680 -210 1680 -170 {lab=vn1}
N 1720 -170 1730 -170 {lab=vss}
N 1730 -170 1730 -140 {lab=vss}
N 1720 -140 1730 -140 {lab=vss}
N 1820 -480 1830 -480 {lab=vdd}
N 1830 -510 1830 -480 {lab=vdd}
N 1820 -510 1830 -510 {lab=vdd}
N 1820 -450 1820 -440 {lab=vp1}
N 1780 -440 1820 -440 {lab=vp1}
N 1780 -480 1780 -440 {lab=vp1}
N 1820 -440 1820 -410 {lab=vp1}
N 1820 -380 1840 -380 {lab=vdd}
N 1820 -350 1820 -340 {lab=vbp}
N 1780 -340 1820 -340 {lab=vbp}
N 1780 -380 1780 -340 {lab=vbp}
N 1820 -340 1820 -290 {lab=vbp}
N 1820 -260 1840 -260 {lab=vss}
N -260 -560 200 -560 {lab=vdd}
N 800 -560 1200 -560 {lab=vdd}
N 1200 -560 1540 -560 {lab=vdd}
N -260 340 100 340 {lab=vss}
N 100 340 300 340 {lab=vss}
N 300 340 800 340 {lab=vss}
N 200 -560 200 -510 {lab=vdd}
N 200 -480 210 -480 {lab=vdd}
N 210 -510 210 -480 {lab=vdd}
N 200 -510 210 -510 {lab=vdd}
N -260 -480 160 -480 {lab=pg}
N 200 -450 200 -410 {lab=tailc}
N 200 -380 210 -380 {lab=tailc}
N 210 -410 210 -380 {lab=tailc}
N 200 -410 210 -410 {lab=tailc}
N -260 -380 160 -380 {lab=pc}
N 200 -350 200 -310 {lab=tail}
N 100 -310 200 -310 {lab=tail}
N 200 -310 300 -310 {lab=tail}
N 300 -310 300 -270 {lab=tail}
N 290 -240 300 -240 {lab=tail}
N 290 -270 290 -240 {lab=tail}
N 290 -270 300 -270 {lab=tail}
N 100 -310 100 -270 {lab=tail}
N 100 -240 110 -240 {lab=tail}
N 110 -270 110 -240 {lab=tail}
N 100 -270 110 -270 {lab=tail}
N -260 -240 -140 -240 {lab=inp}
N -260 -170 -140 -170 {lab=inn}
N 300 -210 300 -150 {lab=x}
N 300 -150 300 -90 {lab=x}
N 100 -210 100 -150 {lab=mir}
N 100 -150 100 -90 {lab=mir}
N 100 -150 200 -150 {lab=mir}
N 200 -150 200 -60 {lab=mir}
N 140 -60 200 -60 {lab=mir}
N 200 -60 260 -60 {lab=mir}
N 300 -30 300 340 {lab=vss}
N 100 -30 100 340 {lab=vss}
N 300 -60 310 -60 {lab=vss}
N 310 -60 310 -30 {lab=vss}
N 300 -30 310 -30 {lab=vss}
N 90 -60 100 -60 {lab=vss}
N 90 -60 90 -30 {lab=vss}
N 90 -30 100 -30 {lab=vss}
N 800 -80 800 0 {lab=out}
N 800 250 800 340 {lab=vss}
N 800 220 810 220 {lab=vss}
N 810 220 810 250 {lab=vss}
N 800 250 810 250 {lab=vss}
N 300 -150 420 -150 {lab=x}
N 420 -150 420 -100 {lab=x}
N 420 -100 420 220 {lab=x}
N 420 220 760 220 {lab=x}
N 420 -100 540 -100 {lab=x}
N 540 -40 540 0 {lab=zc}
N 800 -80 960 -80 {lab=out}
N 960 -80 1800 -80 {lab=out}
N 960 -80 960 -50 {lab=out}
N 960 10 960 20 {lab=fb}
N 960 20 1800 20 {lab=fb}
N 1200 -560 1200 -510 {lab=vdd}
N 1200 -480 1210 -480 {lab=vdd}
N 1210 -510 1210 -480 {lab=vdd}
N 1200 -510 1210 -510 {lab=vdd}
N 1200 -240 1210 -240 {lab=vss}
N 1210 -240 1210 -210 {lab=vss}
N 1200 -210 1210 -210 {lab=vss}
N 1200 -450 1200 -410 {lab=vclamp}
N 1200 -410 1200 -390 {lab=vclamp}
N 1160 -410 1160 -360 {lab=vclamp}
N 1160 -410 1200 -410 {lab=vclamp}
N 1200 -410 1500 -410 {lab=vclamp}
N 1200 -330 1200 -290 {lab=vreplica}
N 1200 -290 1200 -270 {lab=vreplica}
N 1160 -290 1160 -240 {lab=vreplica}
N 1160 -290 1200 -290 {lab=vreplica}
N 1540 -560 1540 -440 {lab=vdd}
N 1540 -380 1540 -340 {lab=x}
N 1200 120 1200 150 {lab=out,div[1..2] bus=true}
N 1200 210 1200 240 {lab=div[1..2],fb bus=true}
N 1420 120 1420 150 {lab=fb,div[3..21] bus=true}
N 1420 210 1420 240 {lab=div[3..21],vss bus=true}
N -200 470 -200 500 {lab=out}
N -200 560 -200 590 {lab=vss}
N 0 470 0 500 {lab=fb}
N 0 560 0 590 {lab=vss}
N 200 470 200 500 {lab=inp}
N 200 560 200 590 {lab=vss}
N 400 470 400 500 {lab=pg}
N 400 560 400 590 {lab=vss}
N 600 470 600 500 {lab=pc}
N 600 560 600 590 {lab=vss}
N 800 470 800 500 {lab=tail}
N 800 560 800 590 {lab=vss}
N 1000 470 1000 500 {lab=x}
N 1000 560 1000 590 {lab=vss}
N 1200 470 1200 500 {lab=mir}
N 1200 560 1200 590 {lab=vss}
C {iopin.sym} -260 -560 0 1 {name=p1 lab=vdd}
C {iopin.sym} -260 340 0 1 {name=p2 lab=vss}
C {ipin.sym} -260 -480 0 0 {name=p3 lab=pg}
C {ipin.sym} -260 -380 0 0 {name=p4 lab=pc}
C {ipin.sym} -260 -240 0 0 {name=p5 lab=inp}
C {ipin.sym} -260 -170 0 0 {name=p6 lab=inn}
C {iopin.sym} 1800 20 0 0 {name=p7 lab=fb}
C {opin.sym} 1800 -80 0 0 {name=p8 lab=out}
C {lab_wire.sym} -180 -560 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_wire.sym} -180 340 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -480 0 0 {name=MTAIL l=10u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=6.08p as=8.48p pd=33.52u ps=50.12u}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -380 0 0 {name=MTAILC l=3u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=4.56p as=6.36p pd=25.52u ps=38.12u}
C {lab_wire.sym} 200 -430 0 0 {name=l11 sig_type=std_logic lab=tailc}
C {lab_wire.sym} 150 -310 0 0 {name=l12 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -240 0 1 {name=M1 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=76p as=83.5p pd=406.1u ps=456.7u}
C {lab_pin.sym} 340 -240 0 1 {name=l13 sig_type=std_logic lab=inp}
C {sg13g2_pr/sg13_hv_pmos.sym} 80 -240 0 0 {name=M2 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=76p as=83.5p pd=406.1u ps=456.7u}
C {lab_pin.sym} 60 -240 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} -140 -240 0 1 {name=l15 sig_type=std_logic lab=inp}
C {lab_pin.sym} -140 -170 0 1 {name=l16 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 -60 0 0 {name=M3 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -60 0 1 {name=M4 l=20u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_wire.sym} 160 -150 0 0 {name=l17 sig_type=std_logic lab=mir}
C {lab_wire.sym} 380 -150 0 0 {name=l21 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 540 -70 0 0 {name=RZ w=1e-6 l=138e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=36k}
C {lab_wire.sym} 540 -20 0 0 {name=l22 sig_type=std_logic lab=zc}
C {sg13g2_pr/cap_cmim.sym} 960 -20 0 0 {name=CFF model=cap_cmim w=51e-6 l=51e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -480 0 0 {name=MCB l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.68p as=0.68p pd=4.68u ps=4.68u}
C {lab_pin.sym} 1160 -480 0 0 {name=l23 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -360 0 0 {name=MCR2 l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 1200 -360 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 -240 0 0 {name=MCR1 l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=15.2p as=18.2p pd=83.04u ps=103.6u}
C {lab_pin.sym} 1200 -210 0 1 {name=l25 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -410 0 0 {name=MCL l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_wire.sym} 1280 -410 0 0 {name=l26 sig_type=std_logic lab=vclamp}
C {lab_wire.sym} 1180 -290 0 0 {name=l27 sig_type=std_logic lab=vreplica}
C {lab_pin.sym} 1540 -410 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 -340 0 1 {name=l29 sig_type=std_logic lab=x}
C {sg13g2_pr/rppd.sym} 1200 180 0 0 {name=RF[1..3] w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=24.9k}
C {sg13g2_pr/rppd.sym} 1420 180 0 0 {name=RG[1..20] w=1e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=24.9k}
C {lab_pin.sym} 1200 120 0 1 {name=l30 sig_type=std_logic lab=out,div[1..2]}
C {lab_pin.sym} 1200 240 0 1 {name=l31 sig_type=std_logic lab=div[1..2],fb}
C {lab_pin.sym} 1420 120 0 1 {name=l32 sig_type=std_logic lab=fb,div[3..21]}
C {lab_pin.sym} 1420 240 0 1 {name=l33 sig_type=std_logic lab=div[3..21],vss}
C {sg13g2_pr/cap_cpara.sym} -200 530 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} -200 470 0 1 {name=l34 sig_type=std_logic lab=out}
C {lab_pin.sym} -200 590 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 530 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l36 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 590 0 1 {name=l37 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 530 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 590 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 530 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 400 590 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 530 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l42 sig_type=std_logic lab=pc}
C {lab_pin.sym} 600 590 0 1 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 530 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 800 470 0 1 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 800 590 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 530 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 470 0 1 {name=l46 sig_type=std_logic lab=x}
C {lab_pin.sym} 1000 590 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 530 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 470 0 1 {name=l48 sig_type=std_logic lab=mir}
C {lab_pin.sym} 1200 590 0 1 {name=l49 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 220 0 0 {name=M5 l=2u w=30u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=7.2p as=7.2p pd=41.44u ps=41.44u}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -380 0 0 {name=MPO l=1u w=300u ng=15 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=60p as=60p pd=326u ps=326u}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -480 0 0 {name=MIB1 l=10u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=2.72p as=2.72p pd=16.68u ps=16.68u}
C {lab_pin.sym} 540 -480 0 0 {name=l101 sig_type=std_logic lab=pg}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -260 0 0 {name=MABN l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 500 -260 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 560 -260 0 1 {name=l103 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -260 0 1 {name=MABP l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 660 -260 0 1 {name=l104 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 -260 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 580 -330 0 0 {name=l106 sig_type=std_logic lab=xp}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -120 0 0 {name=MIB2 l=20u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 540 -120 0 0 {name=l107 sig_type=std_logic lab=mir}
C {lab_pin.sym} 580 -90 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 540 30 0 0 {name=CC[1..3] model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 570 80 0 0 {name=l109 sig_type=std_logic lab=sn}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 110 0 0 {name=SWC l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 560 110 0 0 {name=l110 sig_type=std_logic lab=cext_n}
C {lab_pin.sym} 620 110 0 1 {name=l111 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 720 -330 0 0 {name=RZP w=1e-6 l=138e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=36k}
C {sg13g2_pr/cap_cmim.sym} 720 -240 0 0 {name=CCP[1..2] model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {lab_wire.sym} 720 -285 0 0 {name=l112 sig_type=std_logic lab=zcp}
C {lab_wire.sym} 740 -210 0 0 {name=l113 sig_type=std_logic lab=sp}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 -150 0 0 {name=SWP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 720 -150 0 0 {name=l114 sig_type=std_logic lab=cext_n}
C {lab_pin.sym} 780 -150 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -480 0 0 {name=MSB l=10u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 1680 -480 0 0 {name=l116 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1720 -510 0 1 {name=l117 sig_type=std_logic lab=vdd}
N 1720 -480 1730 -480 {lab=vdd}
N 1730 -510 1730 -480 {lab=vdd}
N 1720 -510 1730 -510 {lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -380 0 0 {name=MSBC l=3u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.02p as=1.02p pd=6.68u ps=6.68u}
C {lab_pin.sym} 1680 -380 0 0 {name=l118 sig_type=std_logic lab=pc}
C {lab_wire.sym} 1720 -325 0 0 {name=l119 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -260 0 0 {name=MBN2 l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.8p as=6.8p pd=20.76u ps=41.36u}
C {lab_pin.sym} 1740 -260 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -170 0 0 {name=MBN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 1720 -140 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 -220 0 0 {name=l122 sig_type=std_logic lab=vn1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -480 0 0 {name=MBP1 l=1u w=60u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=14.4p as=14.4p pd=81.44u ps=81.44u}
C {lab_pin.sym} 1820 -510 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1820 -425 0 0 {name=l124 sig_type=std_logic lab=vp1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -380 0 0 {name=MBP2 l=2u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=7.6p as=10.6p pd=41.52u ps=62.12u}
C {lab_pin.sym} 1840 -380 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_wire.sym} 1820 -315 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -260 0 0 {name=MSN l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=3.4p as=3.4p pd=20.68u ps=20.68u}
C {lab_pin.sym} 1780 -260 0 0 {name=l127 sig_type=std_logic lab=vn1}
C {lab_pin.sym} 1820 -230 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 -260 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_wire.sym} 1720 -430 0 0 {name=l130 sig_type=std_logic lab=sbc}
C {ipin.sym} -260 -100 0 0 {name=p9 lab=cext}
C {ipin.sym} -260 -60 0 0 {name=p10 lab=cext_n}
C {sg13g2_pr/cap_cpara.sym} 1400 530 0 0 {name=CW9 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1400 500 0 1 {name=l131 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1400 560 0 1 {name=l132 sig_type=std_logic lab=vss}
N 1400 470 1400 500 {lab=xp}
N 1400 560 1400 590 {lab=vss}
T {Supply-edge pull-up} 2100 -630 0 0 0.4 0.4 {}
T {xp rests on CCP, so a fast supply edge opens MPO until MIB1 slews xp,
and the output ran up to 1.9 V. MXU pulls xp to VDD while VDD rises
faster than RTR and CTR let vtrig follow. A 1 ms ramp or supply ripple
leaves it off.} 2100 -250 0 0 0.25 0.25 {}
T {0.8 MOhm and 4.5 pF, 3.7 us:
opens MXU at 0.33 V/us} 1940 -470 0 0 0.25 0.25 {layer=4}
T {4 um: a wider MXU stops
the transient operating point} 2300 -470 0 0 0.25 0.25 {layer=4}
C {sg13g2_pr/rhigh.sym} 2140 -470 0 0 {name=RTR w=0.5e-6 l=300e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=816k}
C {sg13g2_pr/cap_cmim.sym} 2140 -350 0 0 {name=CTR model=cap_cmim w=55e-6 l=55e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2260 -410 0 0 {name=MXU l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=1.36p as=1.36p pd=8.68u ps=8.68u}
C {lab_pin.sym} 2140 -500 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2140 -320 0 0 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2280 -440 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 -380 0 1 {name=l143 sig_type=std_logic lab=xp}
C {lab_wire.sym} 2190 -410 0 0 {name=l144 sig_type=std_logic lab=vtrig}
N 2140 -440 2140 -380 {lab=vtrig}
N 2140 -410 2240 -410 {lab=vtrig}
N 2280 -410 2290 -410 {lab=vdd}
N 2290 -440 2290 -410 {lab=vdd}
N 2280 -440 2290 -440 {lab=vdd}
