* ----------------------------------------------------------------------------
* stimulus.inc  Supply, trim pins and probes shared by the decks
* ----------------------------------------------------------------------------

* supply through a low but real source impedance
Vsupply vdd_src 0 dc {vdd} pwl(0 0 10u {vdd})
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

* corner supply, read back by the trim search
.csparam corner_vdd = {vdd}

* Newton from the nodesets needs more than the default 100 steps on some
* trim codes, and a failed step would fall back on gmin stepping from zero.
.option itl1=500

* The rppd model's thermal node hangs on picosiemens and leaves the matrix
* near singular at the slow corner. A 100 GOhm shunt on every node lets each
* operating point converge directly, and moves the output by +0.7 mV at
* typical (1e10 moved it by 7 mV, 1e12 still failed).
.option rshunt=1e11
