* brownout  Pawref restart after a supply dip
* ----------------------------------------------------------------------------
* brownout.sp  Pawref restart after a supply dip
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) i(vsupply)
set corner_vdd = "$&corner_vdd"

* The code stays at 8 from stimulus.inc, because the restart does not
* depend on the code and the 16-code search would double the run.

* running state at the corner from a 40 us power-up, as in search.ngs, with
* no Newton iteration, gmin or source stepping first
optran 0 0 0 0.07u 40u 0

* Dip with 1 us edges to 1.0 V for 20 us, from 5 us to 27 us (measure.py
* holds these times). The steps are held to 0.1 us, because longer ones
* stop the HBT model near zero current on the edges.
alter @vsupply[pwl] = [ 0 $corner_vdd 5u $corner_vdd 6u 1.0 26u 1.0 27u $corner_vdd ]
tran 0.1u 90u 0 0.1u

let idd = -i(vsupply)
wrdata brownout.txt v(vref) v(vdd) idd
.endc
.end
