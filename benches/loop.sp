* loop  Pawref buffer loop gain
* ----------------------------------------------------------------------------
* loop.sp  Pawref buffer loop gain
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* loop broken between the divider tap and the inverting input, with a
* voltage and a current injection because the input pair's gate capacitance
* loads the divider tap near the unity-gain frequency
.subckt pawref_open vdd vss vref trim3 trim2 trim1 trim0 fb inn cext
xblocks vdd vdd vdd vdd vss vref trim3 trim2 trim1 trim0 fb inn ng ng cext pawref_blocks
.ends

Xdut vdd 0 vref trim3 trim2 trim1 trim0 fb inn cext pawref_open
Vinject inn fb dc 0 ac 1
Iinject 0 fb dc 0 ac 0
Cload vref 0 10p

* CEXT pin, low until the decoupled runs
Bcext cext 0 V = v(vdd) * v(decoupled)
Vdecoupled decoupled 0 dc 0

* External capacitor through the pad and bond wire (0.1 Ohm, 1 nH). The bond
* resistor is 1 TOhm until the decoupled runs, which leaves the capacitor
* off the output without changing the netlist.
Rbond vref pad 1e12
Lbond pad ball 1n
Resr ball plate 10m
Cext plate hold 470n

* Every operating point is the end of a power-up from a discharged circuit,
* which cannot charge a microfarad. The far plate sits at the output's
* running value, so the capacitor starts charged and the output starts there.
Vhold hold 0 dc 1.2

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(fb) v(inn) i(vinject)
source benches/search.ngs
alter vhold dc=$&state_vref

* 10 pF
set sweep_start = 10
set sweep_points = 20
set name = loop
source benches/loop_break.ngs

* 47 pF and 100 pF, with 10 points a decade to keep the bench short
set sweep_points = 10
alter cload = 47p
set name = loop_47p
source benches/loop_break.ngs
alter cload = 100p
set name = loop_100p
source benches/loop_break.ngs

* CEXT high with the external capacitor at its four extremes. The sweep
* starts at 0.1 Hz, because the output pole of a microfarad lies near 1 Hz.
alter cload = 10p
alter vdecoupled dc=1
alter rbond = 0.1
set sweep_start = 0.1
alter cext = 470n
alter resr = 10m
set name = loop_ext_470n_10m
source benches/loop_break.ngs
alter resr = 1
set name = loop_ext_470n_1
source benches/loop_break.ngs
alter cext = 2.2u
alter resr = 10m
set name = loop_ext_2u2_10m
source benches/loop_break.ngs
alter resr = 1
set name = loop_ext_2u2_1
source benches/loop_break.ngs
.endc
.end
