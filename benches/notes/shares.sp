* shares  Pawref output noise of each device group
* ----------------------------------------------------------------------------
* shares.sp  Pawref output noise of each device group
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs

* The summary plot holds the integrated noise of every noise source
alter vsupply ac=1
noise v(vref) vsupply dec 20 10 100k 1
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
print all > devices.txt
.endc
.end
