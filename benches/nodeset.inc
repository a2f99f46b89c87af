* ----------------------------------------------------------------------------
* nodeset.inc  Running state for the DC benches, by make_nodeset.py
* ----------------------------------------------------------------------------

* The core has a zero-current state besides its running one, and an
* operating point search from a rough guess stalls in the resistor
* strings, so every DC analysis starts from the state that a typical
* power-up transient reaches at code 8.
.nodeset v(vref)=1.2037 v(xdut.xblocks.ng)=1.4368 v(xdut.xblocks.pc)={vdd-1.4470}
+ v(xdut.xblocks.pg)={vdd-1.0913} v(xdut.xblocks.tap[0])=1.0184 v(xdut.xblocks.tap[1])=1.0219
+ v(xdut.xblocks.tap[2])=1.0255 v(xdut.xblocks.tap[3])=1.0291 v(xdut.xblocks.tap[4])=1.0326
+ v(xdut.xblocks.tap[5])=1.0362 v(xdut.xblocks.tap[6])=1.0397 v(xdut.xblocks.tap[7])=1.0433
+ v(xdut.xblocks.tap[8])=1.0468 v(xdut.xblocks.tap[9])=1.0504 v(xdut.xblocks.tap[10])=1.0540
+ v(xdut.xblocks.tap[11])=1.0575 v(xdut.xblocks.tap[12])=1.0611 v(xdut.xblocks.tap[13])=1.0646
+ v(xdut.xblocks.tap[14])=1.0682 v(xdut.xblocks.tap[15])=1.0717 v(xdut.xblocks.vtrim)=1.0468
+ v(xdut.xblocks.xbuffer.div1)=1.1513 v(xdut.xblocks.xbuffer.div2)=1.0990
+ v(xdut.xblocks.xbuffer.div3)=0.9943 v(xdut.xblocks.xbuffer.div4)=0.9420
+ v(xdut.xblocks.xbuffer.div5)=0.8897 v(xdut.xblocks.xbuffer.div6)=0.8373
+ v(xdut.xblocks.xbuffer.div7)=0.7850 v(xdut.xblocks.xbuffer.div8)=0.7327
+ v(xdut.xblocks.xbuffer.div9)=0.6803 v(xdut.xblocks.xbuffer.div10)=0.6280
+ v(xdut.xblocks.xbuffer.div11)=0.5757 v(xdut.xblocks.xbuffer.div12)=0.5233
+ v(xdut.xblocks.xbuffer.div13)=0.4710 v(xdut.xblocks.xbuffer.div14)=0.4187
+ v(xdut.xblocks.xbuffer.div15)=0.3663 v(xdut.xblocks.xbuffer.div16)=0.3140
+ v(xdut.xblocks.xbuffer.div17)=0.2617 v(xdut.xblocks.xbuffer.div18)=0.2093
+ v(xdut.xblocks.xbuffer.div19)=0.1570 v(xdut.xblocks.xbuffer.div20)=0.1047
+ v(xdut.xblocks.xbuffer.div21)=0.0523 v(xdut.xblocks.xbuffer.loadc)={vdd-0.5332}
+ v(xdut.xblocks.xbuffer.mir)=0.8706 v(xdut.xblocks.xbuffer.tail)=1.6528
+ v(xdut.xblocks.xbuffer.tailc)={vdd-0.5330} v(xdut.xblocks.xbuffer.x)=0.6081
+ v(xdut.xblocks.xbuffer.zc)=0.6081 v(xdut.xblocks.xcore.b1)={vdd-1.0948}
+ v(xdut.xblocks.xcore.b2)={vdd-1.0984} v(xdut.xblocks.xcore.b3)={vdd-1.1019}
+ v(xdut.xblocks.xcore.b4)={vdd-1.1055} v(xdut.xblocks.xcore.b5)={vdd-1.1090}
+ v(xdut.xblocks.xcore.b6)={vdd-1.1126} v(xdut.xblocks.xcore.b7)={vdd-1.1162}
+ v(xdut.xblocks.xcore.b8)={vdd-1.1197} v(xdut.xblocks.xcore.b9)={vdd-1.1233}
+ v(xdut.xblocks.xcore.b10)={vdd-1.1268} v(xdut.xblocks.xcore.b11)={vdd-1.1304}
+ v(xdut.xblocks.xcore.b12)={vdd-1.1339} v(xdut.xblocks.xcore.b13)={vdd-1.1375}
+ v(xdut.xblocks.xcore.b14)={vdd-1.1411} v(xdut.xblocks.xcore.b15)={vdd-1.1446}
+ v(xdut.xblocks.xcore.b16)={vdd-1.1482} v(xdut.xblocks.xcore.b17)={vdd-1.1517}
+ v(xdut.xblocks.xcore.b18)={vdd-1.1553} v(xdut.xblocks.xcore.b19)={vdd-1.1588}
+ v(xdut.xblocks.xcore.b20)={vdd-1.1624} v(xdut.xblocks.xcore.b21)={vdd-1.1660}
+ v(xdut.xblocks.xcore.b22)={vdd-1.1695} v(xdut.xblocks.xcore.b23)={vdd-1.1731}
+ v(xdut.xblocks.xcore.b24)={vdd-1.1766} v(xdut.xblocks.xcore.b25)={vdd-1.1802}
+ v(xdut.xblocks.xcore.b26)={vdd-1.1838} v(xdut.xblocks.xcore.b27)={vdd-1.1873}
+ v(xdut.xblocks.xcore.b28)={vdd-1.1909} v(xdut.xblocks.xcore.b29)={vdd-1.1944}
+ v(xdut.xblocks.xcore.b30)={vdd-1.1980} v(xdut.xblocks.xcore.b31)={vdd-1.2015}
+ v(xdut.xblocks.xcore.b32)={vdd-1.2051} v(xdut.xblocks.xcore.b33)={vdd-1.2087}
+ v(xdut.xblocks.xcore.b34)={vdd-1.2122} v(xdut.xblocks.xcore.b35)={vdd-1.2158}
+ v(xdut.xblocks.xcore.b36)={vdd-1.2193} v(xdut.xblocks.xcore.b37)={vdd-1.2229}
+ v(xdut.xblocks.xcore.b38)={vdd-1.2264} v(xdut.xblocks.xcore.b39)={vdd-1.2300}
+ v(xdut.xblocks.xcore.b40)={vdd-1.2336} v(xdut.xblocks.xcore.b41)={vdd-1.2371}
+ v(xdut.xblocks.xcore.b42)={vdd-1.2407} v(xdut.xblocks.xcore.b43)={vdd-1.2442}
+ v(xdut.xblocks.xcore.b44)={vdd-1.2478} v(xdut.xblocks.xcore.b45)={vdd-1.2514}
+ v(xdut.xblocks.xcore.b46)={vdd-1.2549} v(xdut.xblocks.xcore.b47)={vdd-1.2585}
+ v(xdut.xblocks.xcore.b48)={vdd-1.2620} v(xdut.xblocks.xcore.b49)={vdd-1.2656}
+ v(xdut.xblocks.xcore.b50)={vdd-1.2691} v(xdut.xblocks.xcore.b51)={vdd-1.2727}
+ v(xdut.xblocks.xcore.b52)={vdd-1.2763} v(xdut.xblocks.xcore.b53)={vdd-1.2798}
+ v(xdut.xblocks.xcore.b54)={vdd-1.2834} v(xdut.xblocks.xcore.b55)={vdd-1.2869}
+ v(xdut.xblocks.xcore.b56)={vdd-1.2905} v(xdut.xblocks.xcore.b57)={vdd-1.2940}
+ v(xdut.xblocks.xcore.b58)={vdd-1.2976} v(xdut.xblocks.xcore.b59)={vdd-1.3012}
+ v(xdut.xblocks.xcore.b60)={vdd-1.3047} v(xdut.xblocks.xcore.b61)={vdd-1.3083}
+ v(xdut.xblocks.xcore.b62)={vdd-1.3118} v(xdut.xblocks.xcore.b63)={vdd-1.3154}
+ v(xdut.xblocks.xcore.b64)={vdd-1.3190} v(xdut.xblocks.xcore.b65)={vdd-1.3225}
+ v(xdut.xblocks.xcore.b66)={vdd-1.3261} v(xdut.xblocks.xcore.b67)={vdd-1.3296}
+ v(xdut.xblocks.xcore.b68)={vdd-1.3332} v(xdut.xblocks.xcore.b69)={vdd-1.3367}
+ v(xdut.xblocks.xcore.b70)={vdd-1.3403} v(xdut.xblocks.xcore.b71)={vdd-1.3439}
+ v(xdut.xblocks.xcore.b72)={vdd-1.3474} v(xdut.xblocks.xcore.b73)={vdd-1.3510}
+ v(xdut.xblocks.xcore.b74)={vdd-1.3545} v(xdut.xblocks.xcore.b75)={vdd-1.3581}
+ v(xdut.xblocks.xcore.b76)={vdd-1.3616} v(xdut.xblocks.xcore.b77)={vdd-1.3652}
+ v(xdut.xblocks.xcore.b78)={vdd-1.3688} v(xdut.xblocks.xcore.b79)={vdd-1.3723}
+ v(xdut.xblocks.xcore.b80)={vdd-1.3759} v(xdut.xblocks.xcore.b81)={vdd-1.3794}
+ v(xdut.xblocks.xcore.b82)={vdd-1.3830} v(xdut.xblocks.xcore.b83)={vdd-1.3866}
+ v(xdut.xblocks.xcore.b84)={vdd-1.3901} v(xdut.xblocks.xcore.b85)={vdd-1.3937}
+ v(xdut.xblocks.xcore.b86)={vdd-1.3972} v(xdut.xblocks.xcore.b87)={vdd-1.4008}
+ v(xdut.xblocks.xcore.b88)={vdd-1.4043} v(xdut.xblocks.xcore.b89)={vdd-1.4079}
+ v(xdut.xblocks.xcore.b90)={vdd-1.4115} v(xdut.xblocks.xcore.b91)={vdd-1.4150}
+ v(xdut.xblocks.xcore.b92)={vdd-1.4186} v(xdut.xblocks.xcore.b93)={vdd-1.4221}
+ v(xdut.xblocks.xcore.b94)={vdd-1.4257} v(xdut.xblocks.xcore.b95)={vdd-1.4292}
+ v(xdut.xblocks.xcore.b96)={vdd-1.4328} v(xdut.xblocks.xcore.b97)={vdd-1.4364}
+ v(xdut.xblocks.xcore.b98)={vdd-1.4399} v(xdut.xblocks.xcore.b99)={vdd-1.4435}
+ v(xdut.xblocks.xcore.d1)=0.8093 v(xdut.xblocks.xcore.d2)=0.8178 v(xdut.xblocks.xcore.k1)=1.0148
+ v(xdut.xblocks.xcore.k2)=1.0113 v(xdut.xblocks.xcore.k3)=1.0077 v(xdut.xblocks.xcore.k4)=1.0041
+ v(xdut.xblocks.xcore.k5)=1.0006 v(xdut.xblocks.xcore.k6)=0.9970 v(xdut.xblocks.xcore.k7)=0.9935
+ v(xdut.xblocks.xcore.k8)=0.9899 v(xdut.xblocks.xcore.k9)=0.9864 v(xdut.xblocks.xcore.k10)=0.9828
+ v(xdut.xblocks.xcore.k11)=0.9792 v(xdut.xblocks.xcore.k12)=0.9757 v(xdut.xblocks.xcore.k13)=0.9721
+ v(xdut.xblocks.xcore.k14)=0.9686 v(xdut.xblocks.xcore.k15)=0.9650 v(xdut.xblocks.xcore.k16)=0.9615
+ v(xdut.xblocks.xcore.k17)=0.9579 v(xdut.xblocks.xcore.k18)=0.9543 v(xdut.xblocks.xcore.k19)=0.9508
+ v(xdut.xblocks.xcore.k20)=0.9472 v(xdut.xblocks.xcore.k21)=0.9437 v(xdut.xblocks.xcore.k22)=0.9401
+ v(xdut.xblocks.xcore.k23)=0.9365 v(xdut.xblocks.xcore.k24)=0.9330 v(xdut.xblocks.xcore.k25)=0.9294
+ v(xdut.xblocks.xcore.k26)=0.9259 v(xdut.xblocks.xcore.k27)=0.9223 v(xdut.xblocks.xcore.k28)=0.9188
+ v(xdut.xblocks.xcore.k29)=0.9152 v(xdut.xblocks.xcore.k30)=0.9116 v(xdut.xblocks.xcore.k31)=0.9081
+ v(xdut.xblocks.xcore.k32)=0.9045 v(xdut.xblocks.xcore.k33)=0.9010 v(xdut.xblocks.xcore.k34)=0.8974
+ v(xdut.xblocks.xcore.k35)=0.8939 v(xdut.xblocks.xcore.k36)=0.8903 v(xdut.xblocks.xcore.k37)=0.8867
+ v(xdut.xblocks.xcore.k38)=0.8832 v(xdut.xblocks.xcore.k39)=0.8796 v(xdut.xblocks.xcore.k40)=0.8761
+ v(xdut.xblocks.xcore.k41)=0.8725 v(xdut.xblocks.xcore.k42)=0.8689 v(xdut.xblocks.xcore.k43)=0.8654
+ v(xdut.xblocks.xcore.k44)=0.8618 v(xdut.xblocks.xcore.k45)=0.8583 v(xdut.xblocks.xcore.k46)=0.8547
+ v(xdut.xblocks.xcore.k47)=0.8512 v(xdut.xblocks.xcore.k48)=0.8476 v(xdut.xblocks.xcore.k49)=0.8440
+ v(xdut.xblocks.xcore.k50)=0.8405 v(xdut.xblocks.xcore.k51)=0.8369 v(xdut.xblocks.xcore.k52)=0.8334
+ v(xdut.xblocks.xcore.k53)=0.8298 v(xdut.xblocks.xcore.k54)=0.8263 v(xdut.xblocks.xcore.k55)=0.8227
+ v(xdut.xblocks.xcore.k56)=0.8191 v(xdut.xblocks.xcore.k57)=0.8156 v(xdut.xblocks.xcore.k58)=0.8120
+ v(xdut.xblocks.xcore.k59)=0.8085 v(xdut.xblocks.xcore.k60)=0.8049 v(xdut.xblocks.xcore.k61)=0.8014
+ v(xdut.xblocks.xcore.k62)=0.7978 v(xdut.xblocks.xcore.k63)=0.7942 v(xdut.xblocks.xcore.k64)=0.7907
+ v(xdut.xblocks.xcore.k65)=0.7871 v(xdut.xblocks.xcore.k66)=0.7836 v(xdut.xblocks.xcore.k67)=0.7800
+ v(xdut.xblocks.xcore.k68)=0.7764 v(xdut.xblocks.xcore.k69)=0.7729 v(xdut.xblocks.xcore.k70)=0.7693
+ v(xdut.xblocks.xcore.k71)=0.7658 v(xdut.xblocks.xcore.k72)=0.7622 v(xdut.xblocks.xcore.k73)=0.7587
+ v(xdut.xblocks.xcore.k74)=0.7551 v(xdut.xblocks.xcore.k75)=0.7515 v(xdut.xblocks.xcore.k76)=0.7480
+ v(xdut.xblocks.xcore.k77)=0.7444 v(xdut.xblocks.xcore.k78)=0.7409 v(xdut.xblocks.xcore.k79)=0.7373
+ v(xdut.xblocks.xcore.k80)=0.7338 v(xdut.xblocks.xcore.k81)=0.7302 v(xdut.xblocks.xcore.k82)=0.7266
+ v(xdut.xblocks.xcore.k83)=0.7231 v(xdut.xblocks.xcore.k84)=0.7195 v(xdut.xblocks.xcore.k85)=0.7160
+ v(xdut.xblocks.xcore.k86)=0.7124 v(xdut.xblocks.xcore.k87)=0.7088 v(xdut.xblocks.xcore.k88)=0.7053
+ v(xdut.xblocks.xcore.k89)=0.7017 v(xdut.xblocks.xcore.k90)=0.6982 v(xdut.xblocks.xcore.k91)=0.6946
+ v(xdut.xblocks.xcore.k92)=0.6911 v(xdut.xblocks.xcore.k93)=0.6875 v(xdut.xblocks.xcore.k94)=0.6839
+ v(xdut.xblocks.xcore.k95)=0.6804 v(xdut.xblocks.xcore.k96)=0.6768 v(xdut.xblocks.xcore.k97)=0.6733
+ v(xdut.xblocks.xcore.k98)=0.6697 v(xdut.xblocks.xcore.k99)=0.6662 v(xdut.xblocks.xcore.q1)=0.6626
+ v(xdut.xblocks.xcore.q2)=0.6075 v(xdut.xblocks.xcore.q3)=0.6626 v(xdut.xblocks.xcore.r2)=0.6627
+ v(xdut.xblocks.xcore.rp)=0.6093 v(xdut.xblocks.xcore.rs1)=0.6591 v(xdut.xblocks.xcore.rs2)=0.6556
+ v(xdut.xblocks.xcore.rs3)=0.6520 v(xdut.xblocks.xcore.rs4)=0.6484 v(xdut.xblocks.xcore.rs5)=0.6449
+ v(xdut.xblocks.xcore.rs6)=0.6413 v(xdut.xblocks.xcore.rs7)=0.6378 v(xdut.xblocks.xcore.rs8)=0.6342
+ v(xdut.xblocks.xcore.rs9)=0.6307 v(xdut.xblocks.xcore.rs10)=0.6271
+ v(xdut.xblocks.xcore.rs11)=0.6235 v(xdut.xblocks.xcore.rs12)=0.6200
+ v(xdut.xblocks.xcore.rs13)=0.6164 v(xdut.xblocks.xcore.rs14)=0.6129
+ v(xdut.xblocks.xcore.s1)={vdd-0.5331} v(xdut.xblocks.xcore.s2)={vdd-0.5325}
+ v(xdut.xblocks.xcore.s3)={vdd-0.5332} v(xdut.xblocks.xstartup.kick)=0.0000
+ v(xdut.xblocks.xstartup.pull1)=-0.2066 v(xdut.xblocks.xstartup.pull2)=-0.2228
+ v(xdut.xblocks.xstartup.pull3)=-0.2314 v(xdut.xblocks.xstartup.pull4)=-0.2368
+ v(xdut.xblocks.xstartup.pull5)=-0.2403 v(xdut.xblocks.xstartup.pull6)=-0.2426
+ v(xdut.xblocks.xstartup.pull7)=-0.2439 v(xdut.xblocks.xstartup.pull8)=-0.2443
+ v(xdut.xblocks.xstartup.pull9)=-0.2439 v(xdut.xblocks.xstartup.pull10)=-0.2426
+ v(xdut.xblocks.xstartup.pull11)=-0.2404 v(xdut.xblocks.xstartup.pull12)=-0.2369
+ v(xdut.xblocks.xstartup.pull13)=-0.2315 v(xdut.xblocks.xstartup.pull14)=-0.2230
+ v(xdut.xblocks.xstartup.pull15)=-0.2070 v(xdut.xblocks.xstartup.sense)={vdd-0.0165}
+ v(xdut.xblocks.xstartup.sink1)={vdd-1.4193} v(xdut.xblocks.xstartup.sink2)=1.7420
+ v(xdut.xblocks.xstartup.sink3)=1.6393 v(xdut.xblocks.xstartup.sink4)=1.5542
+ v(xdut.xblocks.xstartup.sink5)=1.4800 v(xdut.xblocks.xstartup.sink6)=1.4134
+ v(xdut.xblocks.xstartup.sink7)=1.3524 v(xdut.xblocks.xstartup.sink8)=1.2959
+ v(xdut.xblocks.xstartup.sink9)=1.2428 v(xdut.xblocks.xstartup.sink10)=1.1927
+ v(xdut.xblocks.xstartup.sink11)=1.1451 v(xdut.xblocks.xstartup.sink12)=1.0996
+ v(xdut.xblocks.xstartup.sink13)=1.0559 v(xdut.xblocks.xstartup.sink14)=1.0139
+ v(xdut.xblocks.xstartup.sink15)=0.9733 v(xdut.xblocks.xstartup.sink16)=0.9339
+ v(xdut.xblocks.xstartup.sink17)=0.8958 v(xdut.xblocks.xstartup.sink18)=0.8586
+ v(xdut.xblocks.xstartup.sink19)=0.8225 v(xdut.xblocks.xstartup.sink20)=0.7872
+ v(xdut.xblocks.xstartup.sink21)=0.7527 v(xdut.xblocks.xstartup.sink22)=0.7190
+ v(xdut.xblocks.xstartup.sink23)=0.6860 v(xdut.xblocks.xstartup.sink24)=0.6536
+ v(xdut.xblocks.xstartup.sink25)=0.6218 v(xdut.xblocks.xstartup.sink26)=0.5906
+ v(xdut.xblocks.xstartup.sink27)=0.5599 v(xdut.xblocks.xstartup.sink28)=0.5297
+ v(xdut.xblocks.xstartup.sink29)=0.5000 v(xdut.xblocks.xstartup.sink30)=0.4707
+ v(xdut.xblocks.xstartup.sink31)=0.4419 v(xdut.xblocks.xstartup.sink32)=0.4134
+ v(xdut.xblocks.xstartup.sink33)=0.3854 v(xdut.xblocks.xstartup.sink34)=0.3576
+ v(xdut.xblocks.xstartup.sink35)=0.3303 v(xdut.xblocks.xstartup.sink36)=0.3032
+ v(xdut.xblocks.xstartup.sink37)=0.2765 v(xdut.xblocks.xstartup.sink38)=0.2501
+ v(xdut.xblocks.xstartup.sink39)=0.2240 v(xdut.xblocks.xstartup.sink40)=0.1981
+ v(xdut.xblocks.xstartup.sink41)=0.1725 v(xdut.xblocks.xstartup.sink42)=0.1472
+ v(xdut.xblocks.xstartup.sink43)=0.1221 v(xdut.xblocks.xstartup.sink44)=0.0972
+ v(xdut.xblocks.xstartup.sink45)=0.0726 v(xdut.xblocks.xstartup.sink46)=0.0482
+ v(xdut.xblocks.xstartup.sink47)=0.0240 v(xdut.xblocks.xstartup.xcs.1)={vdd-0.0165}
