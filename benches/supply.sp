* supply  Pawref idle supply current
* ----------------------------------------------------------------------------
* supply.sp  Pawref idle supply current
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p

* The kit's models stop a cold power-up near zero current with 'timestep too
* small' otherwise. The 10 pA current tolerance is far below the 0.2 uA that
* the start-up draws.
.option method=gear reltol=1e-4 itl4=100 abstol=1e-11

* The power-up starts from the unpowered operating point, because the
* supply's DC value, which the initial operating point takes, is zero.
.control
set num_threads=1
save v(vref) v(vdd) i(vsupply)
alter vsupply dc=0
tran 0.1u 210u 0 0.2u
let idd = -i(vsupply)
wrdata supply.txt idd
.endc
.end
