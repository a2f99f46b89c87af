* psrr  Pawref supply rejection
* ----------------------------------------------------------------------------
* psrr.sp  Pawref supply rejection
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs
alter vsupply ac=1
ac dec 20 1 1meg
let gain = abs(v(vref) / v(vdd))
wrdata psrr.txt gain
.endc
.end
