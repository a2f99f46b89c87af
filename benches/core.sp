* core  Pawref core output against temperature
* ----------------------------------------------------------------------------
* core.sp  Pawref core output against temperature
* ----------------------------------------------------------------------------

.include build/xschem/pawref_startup.spice
.include build/xschem/pawref_pins.spice
.include build/xschem/pawref_trim.spice
.include build/xschem/pawref_buffer.spice
.include spice/pawref.spice
.include benches/stimulus.inc

* The core drives the start-up, the trim tree and the buffer, included here
* from their schematics as its load, and the tap that the trim search
* selects is followed
Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) v(vdd_src) v(xdut.xblocks.vtrim)

* Each temperature is its own power-up, which the measurement checks for the
* running state, so no state at the corner
set search_only
source benches/search.ngs

* The selected tap reaches the buffer through the trim tree, which carries
* no DC current, so vtrim is the tap's own voltage.
set probe = "v(xdut.xblocks.vtrim)"
set temperature_file = core.txt
source benches/temperature.ngs
.endc
.end
