* core_loop  Pawref core loop return ratio
* ----------------------------------------------------------------------------
* core_loop.sp  Pawref core loop return ratio
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* Core loop broken between ng (MP1C and MN1C drains) and ngate (every NMOS
* gate), with a voltage and a current injection because the 2400 um2 of gate
* on ngate loads the break. The injections sit inside the wrapper, where ng
* keeps its hierarchical name.
.subckt pawref_core_open vdd vss vref trim3 trim2 trim1 trim0
xblocks vdd vdd vdd vdd vss vref trim3 trim2 trim1 trim0 fb fb ng ngate vss pawref_blocks
Vinject ngate ng dc 0 ac 1
Iinject vss ng dc 0 ac 0
.ends

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref_core_open
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(xdut.ng) v(xdut.ngate) i(v.xdut.vinject)
source benches/search.ngs
ac dec 20 1 100meg
let voltage_ratio = -v(xdut.ng) / v(xdut.ngate)
wrdata core_voltage.txt real(voltage_ratio) imag(voltage_ratio)

alter v.xdut.vinject ac=0
alter i.xdut.iinject ac=1
ac dec 20 1 100meg
let forward = -i(v.xdut.vinject)
wrdata core_current.txt real(forward) imag(forward)
.endc
.end
