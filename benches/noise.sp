* noise  Pawref output noise
* ----------------------------------------------------------------------------
* noise.sp  Pawref output noise
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs

* The noise operating point fails to converge when the input source has no
* AC value. The analysis leaves the integrated plot current, with the
* spectral densities in the plot before it.
alter vsupply ac=1
noise v(vref) vsupply dec 20 10 100k
let vn_uvrms = onoise_total * 1e6
echo "vn_uvrms = $&vn_uvrms"
setplot previous
wrdata noise.txt onoise_spectrum

* The density from 0.1 to 10 Hz, a run of its own so that vn_uvrms keeps
* its band. measure.py prints its rms (vn_low_uvrms) and 6.6 times it
* (vn_low_pp_uv).
noise v(vref) vsupply dec 20 0.1 10
setplot previous
wrdata noise_low.txt onoise_spectrum
echo "note: vn_low_pp_uv is an estimate of the 0.1 to 10 Hz peak-to-peak noise, 6.6 times the rms that .noise gives, not a time-domain measurement"
.endc
.end
