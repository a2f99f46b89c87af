* load  Pawref output under a static load
* ----------------------------------------------------------------------------
* load.sp  Pawref output under a static load
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

* Load on VREF, positive when sourced: none until 5 us, 1 mA sourced from
* 7 us to 25 us and 100 uA sunk from 29 us to 45 us, with 2 us ramps.
* measure.py reads the output at the end of each hold. A DC sweep stopped
* its first point's transient operating point with 'timestep too small',
* so the load is stepped in a transient from the running state instead.
Vammeter vref load 0
Iload load 0 pwl(0 0 5u 0 7u 1m 25u 1m 27u 0 29u -100u 45u -100u)

.control
set num_threads=1
option klu
save v(vref) i(vammeter)

* The code stays at 8 from stimulus.inc, because the moves under load do
* not depend on the code and the 16-code search would triple the run.

* running state from a 40 us power-up, as in search.ngs
optran 0 0 0 0.07u 40u 0
tran 0.1u 45u
let load_current = i(vammeter)
wrdata load.txt v(vref) load_current
.endc
.end
