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

* Both ramps start from the unpowered operating point: the supply's DC
* value, which the initial operating point takes, is set to zero. A uic
* start would take the nodesets as initial conditions, and steps above
* 0.5 us stop the HBT model near zero current.
alter vsupply dc=0
tran 0.1u 110u 0 0.2u
wrdata ramp_10us.txt v(vref)

alter @vsupply[pwl] = [ 0 0 1m $corner_vdd ]
tran 1u 1.1m 0 0.5u
wrdata ramp_1ms.txt v(vref)
.endc
.end
