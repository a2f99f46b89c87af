* tc  Pawref output against temperature
* ----------------------------------------------------------------------------
* tc.sp  Pawref output against temperature
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc
.include benches/nodeset.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs

* The sweep starts at the corner's own end of the range, where the nodesets
* hold, and steps away from it.
if $corner_temp > 30
  dc temp 125 -40 -5
else
  dc temp -40 125 5
end
wrdata tc.txt v(vref)
.endc
.end
