* supply  Pawref idle supply current
* ----------------------------------------------------------------------------
* supply.sp  Pawref idle supply current
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

* The power-up starts from the unpowered operating point, because the
* supply's DC value, which the initial operating point takes, is zero.
.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) i(vsupply)
set corner_vdd = "$&corner_vdd"
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
tran 0.1u 210u 0 0.1u
let idd = -i(vsupply)
wrdata supply.txt idd
.endc
.end
