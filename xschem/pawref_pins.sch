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
T {stacks of 4 and 4 at 10 um
hold the crowbar current
under 3 uA near a threshold} -260 -480 0 0 0.25 0.25 {layer=4}
T {feedback stacks of 4
set the hysteresis} 360 -500 0 0 0.25 0.25 {layer=4}
T {two 10 um devices in series,
so the snap draws little} 700 -260 0 0 0.25 0.25 {layer=4}
T {1f wire loads; with none, the snap
of a slow pin stopped the HBT model} 460 200 0 0 0.25 0.25 {layer=4}
T {40 in series set
the bias branch} -700 380 0 0 0.25 0.25 {layer=4}
T {copies of the branch,
TRIM[3] defaults high,
TRIM[2:0] and CEXT low} -160 420 0 0 0.25 0.25 {layer=4}
C {iopin.sym} -600 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 -100 0 0 {name=p3 lab=pad_trim[3:0]}
C {ipin.sym} -600 -40 0 0 {name=p4 lab=pad_cext}
C {opin.sym} 1500 -100 0 0 {name=p5 lab=trim[3:0]}
C {opin.sym} 1500 200 0 0 {name=p6 lab=trim_n[3:0]}
C {opin.sym} 1500 -40 0 0 {name=p7 lab=cext}
C {opin.sym} 1500 260 0 0 {name=p8 lab=cext_n}
C {lab_pin.sym} -500 -700 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 500 0 1 {name=l2 sig_type=std_logic lab=vss}
N -600 -100 -420 -100 {lab=pad_trim[3:0] bus=true}
N -600 -40 -420 -40 {lab=pad_cext bus=true}
C {lab_pin.sym} -420 -100 0 1 {name=l3 sig_type=std_logic lab=pad_trim[3:0]}
C {lab_pin.sym} -420 -40 0 1 {name=l4 sig_type=std_logic lab=pad_cext}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MP1[1..20] l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 20 -430 0 1 {name=l5 sig_type=std_logic lab=vdd,p1s4_1,p1s4_2,p1s4_3,vdd,p1s3_1,p1s3_2,p1s3_3,vdd,p1s2_1,p1s2_2,p1s2_3,vdd,p1s1_1,p1s1_2,p1s1_3,vdd,p1s0_1,p1s0_2,p1s0_3}
C {lab_pin.sym} 20 -370 0 1 {name=l6 sig_type=std_logic lab=p1s4_1,p1s4_2,p1s4_3,up4,p1s3_1,p1s3_2,p1s3_3,up3,p1s2_1,p1s2_2,p1s2_3,up2,p1s1_1,p1s1_2,p1s1_3,up1,p1s0_1,p1s0_2,p1s0_3,up0}
C {lab_pin.sym} -20 -400 0 0 {name=l7 sig_type=std_logic lab=pad_trim[3],pad_trim[3],pad_trim[3],pad_trim[3],pad_trim[2],pad_trim[2],pad_trim[2],pad_trim[2],pad_trim[1],pad_trim[1],pad_trim[1],pad_trim[1],pad_trim[0],pad_trim[0],pad_trim[0],pad_trim[0],pad_cext,pad_cext,pad_cext,pad_cext}
C {lab_pin.sym} 20 -400 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP2[4..0] l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} -20 -200 0 0 {name=l9 sig_type=std_logic lab=pad_trim[3:0],pad_cext}
C {lab_pin.sym} 20 -200 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN2[4..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=pad_trim[3:0],pad_cext}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1[1..20] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 20 170 0 1 {name=l13 sig_type=std_logic lab=dn4,n1s4_1,n1s4_2,n1s4_3,dn3,n1s3_1,n1s3_2,n1s3_3,dn2,n1s2_1,n1s2_2,n1s2_3,dn1,n1s1_1,n1s1_2,n1s1_3,dn0,n1s0_1,n1s0_2,n1s0_3}
C {lab_pin.sym} 20 230 0 1 {name=l14 sig_type=std_logic lab=n1s4_1,n1s4_2,n1s4_3,vss,n1s3_1,n1s3_2,n1s3_3,vss,n1s2_1,n1s2_2,n1s2_3,vss,n1s1_1,n1s1_2,n1s1_3,vss,n1s0_1,n1s0_2,n1s0_3,vss}
C {lab_pin.sym} -20 200 0 0 {name=l15 sig_type=std_logic lab=pad_trim[3],pad_trim[3],pad_trim[3],pad_trim[3],pad_trim[2],pad_trim[2],pad_trim[2],pad_trim[2],pad_trim[1],pad_trim[1],pad_trim[1],pad_trim[1],pad_trim[0],pad_trim[0],pad_trim[0],pad_trim[0],pad_cext,pad_cext,pad_cext,pad_cext}
C {lab_pin.sym} 20 200 0 1 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -230 0 1 {name=l17 sig_type=std_logic lab=up[4..0]}
N 20 -170 20 -100 {lab=sw[4..0] bus=true}
N 20 -100 20 -30 {lab=sw[4..0] bus=true}
N 20 -100 300 -100 {lab=sw[4..0] bus=true}
C {lab_pin.sym} 20 30 0 1 {name=l18 sig_type=std_logic lab=dn[4..0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPF[1..20] l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.34p as=0.34p pd=2.68u ps=2.68u}
C {lab_pin.sym} 320 -430 0 1 {name=l19 sig_type=std_logic lab=up4,pfs4_1,pfs4_2,pfs4_3,up3,pfs3_1,pfs3_2,pfs3_3,up2,pfs2_1,pfs2_2,pfs2_3,up1,pfs1_1,pfs1_2,pfs1_3,up0,pfs0_1,pfs0_2,pfs0_3}
C {lab_pin.sym} 320 -370 0 1 {name=l20 sig_type=std_logic lab=pfs4_1,pfs4_2,pfs4_3,vss,pfs3_1,pfs3_2,pfs3_3,vss,pfs2_1,pfs2_2,pfs2_3,vss,pfs1_1,pfs1_2,pfs1_3,vss,pfs0_1,pfs0_2,pfs0_3,vss}
C {lab_pin.sym} 280 -400 0 0 {name=l21 sig_type=std_logic lab=sw4,sw4,sw4,sw4,sw3,sw3,sw3,sw3,sw2,sw2,sw2,sw2,sw1,sw1,sw1,sw1,sw0,sw0,sw0,sw0}
C {lab_pin.sym} 320 -400 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=MNF[1..20] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 320 170 0 1 {name=l23 sig_type=std_logic lab=vdd,nfs4_1,nfs4_2,nfs4_3,vdd,nfs3_1,nfs3_2,nfs3_3,vdd,nfs2_1,nfs2_2,nfs2_3,vdd,nfs1_1,nfs1_2,nfs1_3,vdd,nfs0_1,nfs0_2,nfs0_3}
C {lab_pin.sym} 320 230 0 1 {name=l24 sig_type=std_logic lab=nfs4_1,nfs4_2,nfs4_3,dn4,nfs3_1,nfs3_2,nfs3_3,dn3,nfs2_1,nfs2_2,nfs2_3,dn2,nfs1_1,nfs1_2,nfs1_3,dn1,nfs0_1,nfs0_2,nfs0_3,dn0}
C {lab_pin.sym} 280 200 0 0 {name=l25 sig_type=std_logic lab=sw4,sw4,sw4,sw4,sw3,sw3,sw3,sw3,sw2,sw2,sw2,sw2,sw1,sw1,sw1,sw1,sw0,sw0,sw0,sw0}
C {lab_pin.sym} 320 200 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -100 0 1 {name=l27 sig_type=std_logic lab=sw[4..0]}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -160 0 0 {name=MPA[1..10] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 720 -190 0 1 {name=l28 sig_type=std_logic lab=vdd,ipa4_1,vdd,ipa3_1,vdd,ipa2_1,vdd,ipa1_1,vdd,ipa0_1}
C {lab_pin.sym} 720 -130 0 1 {name=l29 sig_type=std_logic lab=ipa4_1,trim[3],ipa3_1,trim[2],ipa2_1,trim[1],ipa1_1,trim[0],ipa0_1,cext}
C {lab_pin.sym} 680 -160 0 0 {name=l30 sig_type=std_logic lab=sw4,sw4,sw3,sw3,sw2,sw2,sw1,sw1,sw0,sw0}
C {lab_pin.sym} 720 -160 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -40 0 0 {name=MNA[1..10] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 720 -70 0 1 {name=l32 sig_type=std_logic lab=trim[3],ina4_1,trim[2],ina3_1,trim[1],ina2_1,trim[0],ina1_1,cext,ina0_1}
C {lab_pin.sym} 720 -10 0 1 {name=l33 sig_type=std_logic lab=ina4_1,vss,ina3_1,vss,ina2_1,vss,ina1_1,vss,ina0_1,vss}
C {lab_pin.sym} 680 -40 0 0 {name=l34 sig_type=std_logic lab=sw4,sw4,sw3,sw3,sw2,sw2,sw1,sw1,sw0,sw0}
C {lab_pin.sym} 720 -40 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -160 0 0 {name=MPB[1..10] l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 -190 0 1 {name=l36 sig_type=std_logic lab=vdd,ipb4_1,vdd,ipb3_1,vdd,ipb2_1,vdd,ipb1_1,vdd,ipb0_1}
C {lab_pin.sym} 1120 -130 0 1 {name=l37 sig_type=std_logic lab=ipb4_1,trim_n[3],ipb3_1,trim_n[2],ipb2_1,trim_n[1],ipb1_1,trim_n[0],ipb0_1,cext_n}
C {lab_pin.sym} 1080 -160 0 0 {name=l38 sig_type=std_logic lab=trim[3],trim[3],trim[2],trim[2],trim[1],trim[1],trim[0],trim[0],cext,cext}
C {lab_pin.sym} 1120 -160 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -40 0 0 {name=MNB[1..10] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} 1120 -70 0 1 {name=l40 sig_type=std_logic lab=trim_n[3],inb4_1,trim_n[2],inb3_1,trim_n[1],inb2_1,trim_n[0],inb1_1,cext_n,inb0_1}
C {lab_pin.sym} 1120 -10 0 1 {name=l41 sig_type=std_logic lab=inb4_1,vss,inb3_1,vss,inb2_1,vss,inb1_1,vss,inb0_1,vss}
C {lab_pin.sym} 1080 -40 0 0 {name=l42 sig_type=std_logic lab=trim[3],trim[3],trim[2],trim[2],trim[1],trim[1],trim[0],trim[0],cext,cext}
C {lab_pin.sym} 1120 -40 0 1 {name=l43 sig_type=std_logic lab=vss}
N 300 -100 640 -100 {lab=sw[4..0] bus=true}
C {lab_pin.sym} 640 -100 0 1 {name=l44 sig_type=std_logic lab=sw[4..0]}
N 1040 -60 1400 -60 {lab=trim[3:0],cext bus=true}
C {lab_pin.sym} 1040 -60 0 1 {name=l45 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 1400 -60 0 1 {name=l46 sig_type=std_logic lab=trim[3:0],cext}
C {lab_pin.sym} 1500 -100 0 0 {name=l47 sig_type=std_logic lab=trim[3:0]}
C {lab_pin.sym} 1500 -40 0 0 {name=l48 sig_type=std_logic lab=cext}
C {lab_pin.sym} 1300 230 0 1 {name=l49 sig_type=std_logic lab=trim_n[3:0],cext_n}
C {lab_pin.sym} 1500 200 0 0 {name=l50 sig_type=std_logic lab=trim_n[3:0]}
C {lab_pin.sym} 1500 260 0 0 {name=l51 sig_type=std_logic lab=cext_n}
C {sg13g2_pr/cap_cpara.sym} 480 120 0 0 {name=C1[4..0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 480 90 0 1 {name=l52 sig_type=std_logic lab=sw[4..0]}
C {lab_pin.sym} 480 150 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 120 0 0 {name=C2[4..0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 560 90 0 1 {name=l54 sig_type=std_logic lab=up[4..0]}
C {lab_pin.sym} 560 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 120 0 0 {name=C3[4..0] model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 640 90 0 1 {name=l56 sig_type=std_logic lab=dn[4..0]}
C {lab_pin.sym} 640 150 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -500 300 0 0 {name=MBP l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -480 270 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 330 0 1 {name=l59 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -520 300 0 0 {name=l60 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -480 300 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 420 0 0 {name=MBS[1..40] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -480 390 0 1 {name=l62 sig_type=std_logic lab=bias_p,bias_1,bias_2,bias_3,bias_4,bias_5,bias_6,bias_7,bias_8,bias_9,bias_10,bias_11,bias_12,bias_13,bias_14,bias_15,bias_16,bias_17,bias_18,bias_19,bias_20,bias_21,bias_22,bias_23,bias_24,bias_25,bias_26,bias_27,bias_28,bias_29,bias_30,bias_31,bias_32,bias_33,bias_34,bias_35,bias_36,bias_37,bias_38,bias_39}
C {lab_pin.sym} -480 450 0 1 {name=l63 sig_type=std_logic lab=bias_1,bias_2,bias_3,bias_4,bias_5,bias_6,bias_7,bias_8,bias_9,bias_10,bias_11,bias_12,bias_13,bias_14,bias_15,bias_16,bias_17,bias_18,bias_19,bias_20,bias_21,bias_22,bias_23,bias_24,bias_25,bias_26,bias_27,bias_28,bias_29,bias_30,bias_31,bias_32,bias_33,bias_34,bias_35,bias_36,bias_37,bias_38,bias_39,bias_n}
C {lab_pin.sym} -520 420 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -480 420 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -500 540 0 0 {name=MBN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -480 510 0 1 {name=l66 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 570 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -520 540 0 0 {name=l68 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -480 540 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 300 0 0 {name=MU l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -180 270 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 330 0 1 {name=l71 sig_type=std_logic lab=pad_trim[3]}
C {lab_pin.sym} -220 300 0 0 {name=l72 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} -180 300 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 540 0 0 {name=MD[3..0] l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"
ad=0.102p as=0.102p pd=1.28u ps=1.28u}
C {lab_pin.sym} -180 510 0 1 {name=l74 sig_type=std_logic lab=pad_trim[2:0],pad_cext}
C {lab_pin.sym} -180 570 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 540 0 0 {name=l76 sig_type=std_logic lab=bias_n}
C {lab_pin.sym} -180 540 0 1 {name=l77 sig_type=std_logic lab=vss}
