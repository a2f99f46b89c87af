* supply  Pawref idle supply current
* ----------------------------------------------------------------------------
* supply.sp  Pawref idle supply current
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p

* the kit's MOS models stop a power-up with 'timestep too small' otherwise
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vref) v(vdd) i(vsupply)
tran 0.1u 210u 0 0.5u
let idd = -i(vsupply)
wrdata supply.txt idd
.endc
.end
