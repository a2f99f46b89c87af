* trim_search  Pawref trim search at 27 C and 3.3 V for the corner's process
* ----------------------------------------------------------------------------
* trim_search.sp  Pawref trim search at 27 C and 3.3 V for the corner's process
* ----------------------------------------------------------------------------
*
* The trim bench without its code sweep at the corner's temperature and
* supply. The mismatch samples of the slow and fast corners judge only the
* search, whose sweep is the same as trim's; the step rows at the corners
* stay with trim, which has no samples there. Its rows run at 27 C and
* 3.3 V, where the search is, and it takes no state at the corner:
* benches/trim_state.sp adds that operating point for the records.

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a third less time, figures within 14 uV of the default solver
option klu
save v(vref) v(vdd) v(vdd_src)

* Every figure is the search's, at 27 C and 3.3 V, so no state at the corner
set search_only
source benches/search.ngs
.endc
.end
