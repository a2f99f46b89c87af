* ----------------------------------------------------------------------------
* stimulus.inc  Supply, trim pins and probes shared by the decks
* ----------------------------------------------------------------------------

* Supply through a low but real source impedance. It holds no waveform,
* because the transient operating point takes a waveform's value at time
* zero, which is 0 V. The power-up decks give it their ramp with alter.
Vsupply vdd_src 0 dc {vdd}
Rsupply vdd_src vdd 1

* trim code as one swept source, decoded into VDD-domain pin levels
Vcode code 0 dc 8
Btrim0 trim0_src 0 V=v(vdd)*(v(code)-2*floor(v(code)/2+1e-6))
Btrim1 trim1_src 0 V=v(vdd)*(floor(v(code)/2+1e-6)-2*floor(v(code)/4+1e-6))
Btrim2 trim2_src 0 V=v(vdd)*(floor(v(code)/4+1e-6)-2*floor(v(code)/8+1e-6))
Btrim3 trim3_src 0 V=v(vdd)*floor(v(code)/8+1e-6)
Rtrim0 trim0_src trim0 10k
Rtrim1 trim1_src trim1 10k
Rtrim2 trim2_src trim2 10k
Rtrim3 trim3_src trim3 10k

* Each trim pin carries 1 pF of pad and route, which gives its edges 10 ns.
* A sharper edge during the code sweep stops the HBT model with 'timestep
* too small' on about one mismatch sample in 15.
Ctrim0 trim0 0 1p
Ctrim1 trim1 0 1p
Ctrim2 trim2 0 1p
Ctrim3 trim3 0 1p

* corner supply, read back by the trim search
.csparam corner_vdd = {vdd}

* The kit's models stop a power-up near zero current with 'timestep too
* small' otherwise, in the transient operating point as in the ramps. The
* 1 pA current tolerance is far below the 0.2 uA that the start-up draws.
.option method=gear reltol=1e-4 itl4=100 abstol=1e-12

* A 100 GOhm shunt on every node keeps the rppd contact and thermal nodes,
* which hang on picosiemens, from stopping the power-up that gives each
* operating point. Its current out of the core's Rb string moves VREF by
* +0.8 mV at typical.
.option rshunt=1e11
