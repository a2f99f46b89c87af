* tc  Pawref output against temperature
* ----------------------------------------------------------------------------
* tc.sp  Pawref output against temperature
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) v(vdd_src)

* Each temperature is its own power-up, which the measurement checks for the
* running state, so no state at the corner
set search_only
source benches/search.ngs

set probe = "v(vref)"
set temperature_file = tc.txt
source benches/temperature.ngs
.endc
.end
