* trim  Pawref trim search and code sweep
* ----------------------------------------------------------------------------
* trim.sp  Pawref trim search and code sweep
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a third less time, figures within 14 uV of the default solver
option klu
save v(vref) v(vdd) v(vdd_src)

* steps at the corner conditions, which also give the state there
set corner_sweep
source benches/search.ngs
.endc
.end
