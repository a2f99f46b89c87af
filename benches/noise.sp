* noise  Pawref output noise
* ----------------------------------------------------------------------------
* noise.sp  Pawref output noise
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
noise v(vref) vsupply dec 20 10 100k
setplot noise2
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
