* tc  Pawref output against temperature
* ----------------------------------------------------------------------------
* tc.sp  Pawref output against temperature
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src)
source benches/search.ngs

* one operating point a temperature, each from its own power-up
setplot const
let tc_temps = vector(34) * 5 - 40
let tc_vref = vector(34) * 0
set slot = 0
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  set temp = $celsius
  op
  let tc_vref[$slot] = v(vref)
  let next = $slot + 1
  set slot = "$&next"
end
setplot const
setscale tc_temps
wrdata tc.txt tc_vref
.endc
.end
