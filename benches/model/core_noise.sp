* core_noise  Model block: core and trim tree noise at the model's code
* ----------------------------------------------------------------------------
* core_noise.sp  Core noise at the trim tree's output
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include benches/model/core.inc

* the code that the model chose at 27 C and 3.3 V
.csparam code = {code}

.control
set num_threads=1
alter vcode dc=$&code

* power-up as in benches/search.ngs, then noise from that state
optran 0 0 0 0.1u 40u 0
op
alter vsupply ac=1
noise v(vtrim) vsupply dec 20 10 100k
setplot previous
wrdata core_noise onoise_spectrum
.endc
.end
