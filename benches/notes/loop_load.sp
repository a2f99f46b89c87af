* loop_load  Pawref buffer loop gain with a given load
* ----------------------------------------------------------------------------
* loop_load.sp  Pawref buffer loop gain with a given load
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* loop broken between the divider tap and the inverting input, with a
* voltage and a current injection because the input pair's gate capacitance
* loads the divider tap near the unity-gain frequency
.subckt pawref_open vdd vss vref trim3 trim2 trim1 trim0 fb inn
xblocks vdd vdd vdd vdd vss vref trim3 trim2 trim1 trim0 fb inn ng ng vss pawref_blocks
.ends

Xdut vdd 0 vref trim3 trim2 trim1 trim0 fb inn pawref_open
Vinject inn fb dc 0 ac 1
Iinject 0 fb dc 0 ac 0
* load from signoff sim --at cload=VALUE
Cload vref 0 {cload}

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(fb) v(inn) i(vinject)
source benches/search.ngs
ac dec 20 10 100meg
let voltage_ratio = -v(fb) / v(inn)
wrdata loop_voltage.txt real(voltage_ratio) imag(voltage_ratio)

alter vinject ac=0
alter iinject ac=1
ac dec 20 10 100meg
let forward = -i(vinject)
wrdata loop_current.txt real(forward) imag(forward)
.endc
.end
