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

* CEXT low: the bare output's compensation
Vcext cext 0 dc 0

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(fb) v(inn) i(vinject)
source benches/search.ngs

set sweep_start = 10
set sweep_points = 20
set name = loop
source benches/loop_break.ngs
.endc
.end
