* whole  Model comparison: whole circuit noise and temperature, one part
* ----------------------------------------------------------------------------
* whole.sp  Whole circuit from its state at the corner, chosen code
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include spice/pawref.spice
.include benches/stimulus.inc
.include nodesets.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

* the code that whole_state.sp chose
.csparam code = {code}

.control
set num_threads=1
alter vcode dc=$&code

* part.ngs, written by the model bench beside this deck, names this run's
* temperatures and whether it also takes the noise.
source part.ngs

* The noise analysis comes first, because it fails after another analysis
* in a run with nodesets.
if $?whole_noise
  alter vsupply ac=1
  noise v(vref) vsupply dec 20 10 100k
  print onoise_total > noise_total.txt
  setplot previous
  wrdata noise.txt onoise_spectrum
  alter vsupply ac=0
end

* The output at this run's temperatures of benches/temperature.ngs, each the
* end of its own 40 us power-up as in benches/search.ngs. A DC temperature
* sweep from the nodesets lost the running state at slow_cold near -32 C
* with the pin stages and the class-AB buffer, and came back two trim codes
* low, and operating points from the nodesets of the corner's state fell to
* the unpowered state at some temperatures at three of the four corners.
* KLU, as in benches/tc.sp, comes after the noise analysis, which it breaks.
option klu
optran 0 0 0 0.07u 40u 0
set probe = "v(vref)"
set temperature_file = temperatures.txt
source benches/temperature.ngs
.endc
.end
