* whole_state  Model comparison: trim search and state at the corner
* ----------------------------------------------------------------------------
* whole_state.sp  Whole circuit searched and powered up at the corner
* ----------------------------------------------------------------------------

.include corner.inc
.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
source benches/search.ngs
print all > nodes.txt
.endc
.end
