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

* The power-up starts from a discharged circuit (uic). A 0.5 us step stalls
* near 0.6 V at slow_cold, with every current at nA.
.control
set num_threads=1
save v(vref) v(vdd) i(vsupply)
tran 0.1u 210u 0 0.2u uic
let idd = -i(vsupply)
wrdata supply.txt idd
.endc
.end
