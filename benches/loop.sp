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
Ioutput 0 vref dc 0 ac 0
Cload vref 0 10p

* CEXT pin, low until the decoupled runs
Bcext cext 0 V = v(vdd) * v(decoupled)
Vdecoupled decoupled 0 dc 0

* Carrier for the decoupled runs, off the output (1 TOhm) in the bare runs.
* With CEXT high the loop needs a large capacitor to be stable, so its
* operating point, the end of a power-up, needs one too. The far plate sits
* at the output's running value, so the capacitor starts charged. The
* external networks replace it afterwards through the output's response.
Rcarrier vref carrier 1e12
Ccarrier carrier hold 1u
Vhold hold 0 dc 1.2

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(fb) v(inn) i(vinject)
source benches/search.ngs
alter vhold dc=$&state_vref

* bare, 10 pF
set sweep_start = 10
set sweep_points = 20
set name = loop
source benches/loop_break.ngs

* CEXT high on the carrier. The sweep starts at 0.1 Hz, because the output
* pole of a microfarad lies near 1 Hz.
alter vdecoupled dc=1
alter rcarrier = 1m
set sweep_start = 0.1
set name = loop_ext
source benches/loop_break.ngs
.endc
.end
