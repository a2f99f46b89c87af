* buffer  Model block: buffer on a held bias
* ----------------------------------------------------------------------------
* buffer.sp  Buffer alone, its bias held at the predicted pg and pc
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include devices.inc
.include benches/stimulus.inc

* pg and pc below VDD as the mirror block gives them at the model's current,
* compensation for the bare output (cext low, cext_n high)
xbuffer vdd 0 pg pc in fb fb out 0 vdd pawref_buffer
Cload out 0 10p
Bpg vdd pg V = bias_pg(temper)
Bpc vdd pc V = bias_pc(temper)

* input either side of the tap range
Vin in 0 dc 1.02

* an input and a load device at half the branch current, for the Id/gm
* that scales their mismatch
XMIN input input vdd cell_input_1
Binput input 0 I = v(factor) * 0.5 * branch_current(temper)
XMLOAD load load 0 cell_load_1
Bload 0 load I = v(factor) * 0.5 * branch_current(temper)
Vfactor factor 0 dc 1

.control
set num_threads=1
set corner_temp = $temp

* The noise analysis comes first, because it fails after a DC sweep.
alter vin ac=1
noise v(out) vin dec 20 10 100k
setplot previous
wrdata buffer_noise onoise_spectrum inoise_spectrum
alter vin ac=0

foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vin 1.02 1.06 0.04
  wrdata buffer_$celsius v(out)
  dc vfactor 0.8 1.2 0.05
  wrdata devices_$celsius v(vdd,input) v(load)
end

* the trim search's supply, at its temperature
alter vsupply dc=3.3
set temp = 27
dc vin 1.02 1.06 0.04
wrdata buffer_search v(out)
.endc
.end
