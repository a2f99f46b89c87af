* whole  Model comparison: whole circuit noise and temperature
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
set corner_temp = $temp
alter vcode dc=$&code

* The noise analysis comes first, because it fails after another analysis
* in a run with nodesets.
alter vsupply ac=1
noise v(vref) vsupply dec 20 10 100k
print onoise_total > noise_total.txt
setplot previous
wrdata noise.txt onoise_spectrum
alter vsupply ac=0

* DC temperature sweeps outward from the corner on a 7.5 C grid, which holds
* the 15 C grid of benches/temperature.ngs. Each starts within 7.5 C of the
* nodesets, because larger steps fall back on gmin stepping at the cold end.
let start_down = -40 + 7.5 * floor(($corner_temp + 40) / 7.5 + 1e-9)
let start_up = start_down + 7.5
set start_down = "$&start_down"
set start_up = "$&start_up"
if $start_down lt -39.99
  dc temp -40 125 7.5
  wrdata sweep_up v(vref)
else
  if $start_up gt 124.99
    dc temp 125 -40 -7.5
    wrdata sweep_down v(vref)
  else
    dc temp $start_down -40 -7.5
    wrdata sweep_down v(vref)
    dc temp $start_up 125 7.5
    wrdata sweep_up v(vref)
  end
end
.endc
.end
