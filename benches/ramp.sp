* ramp  Pawref power-up settling
* ----------------------------------------------------------------------------
* ramp.sp  Pawref power-up settling
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc
.include benches/nodeset.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p

* The kit's models stop a cold power-up near zero current with 'timestep too
* small' otherwise. The 10 pA current tolerance is far below the 0.2 uA that
* the start-up draws.
.option method=gear reltol=1e-4 itl4=100 abstol=1e-11

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) i(vsupply)
source benches/search.ngs

* settling band from the operating state at the corner
op
let idd = -i(vsupply)
wrdata dc.txt v(vref) idd

* Both ramps start from a discharged circuit (uic), so the nodesets that the
* DC analyses need do not steer the power-up. The 10 us ramp is stepped at
* 0.1 us at most, because the kit's HBT stops the cold run near zero current
* with 'timestep too small' at 0.2 us.
tran 0.1u 110u 0 0.1u uic
wrdata ramp_10us.txt v(vref)

alter @vsupply[pwl] = [ 0 0 1m $corner_vdd ]
tran 1u 1.1m 0 2u uic
wrdata ramp_1ms.txt v(vref)
.endc
.end
