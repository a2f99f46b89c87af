* trim_state  Pawref trim search and the operating point after it
* ----------------------------------------------------------------------------
* trim_state.sp  Pawref trim search and the operating point after it
* ----------------------------------------------------------------------------
*
* benches/trim_search.sp with the state at the corner, for make trim-records
* (benches/samples.toml): every mismatch sample must give its search and
* reach the running state from the transient operating point's power-up.

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a third less time, figures within 14 uV of the default solver
option klu
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs
.endc
.end
