* ramp  Pawref power-up settling
* ----------------------------------------------------------------------------
* ramp.sp  Pawref power-up settling
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) v(vdd_src) i(vsupply)
source benches/search.ngs

* settling band from the search's operating state at the corner
let idd = -i(vsupply)
wrdata dc.txt v(vref) idd

* Both ramps start from the unpowered operating point, because the supply's
* DC value, which the initial operating point takes, is set to zero. Steps
* are held to 0.1 us on the 10 us ramp and 0.5 us on the 1 ms ramp, because
* longer ones stop the HBT model near zero current.
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
tran 0.1u 110u 0 0.1u
wrdata ramp_10us.txt v(vref)

* On the 1 ms ramp a relative tolerance of 1e-3 instead of the 1e-4 of
* benches/stimulus.inc. At fast_cold and code 6 the input stage of the low
* TRIM[3] pin chatters by about 0.3 mV at VDD through the last 0.4 ms, and
* at 1e-4 Newton took 16 iterations a time point: the run took 764 s,
* against 119 s with code 8 and 403 s at 1e-3. The figures of this ramp,
* its peak, its settling into a 1% band and its final output, moved by at
* most 0.1 uV at every corner.
option reltol=1e-3
alter @vsupply[pwl] = [ 0 0 1m $corner_vdd ]
tran 1u 1.1m 0 0.5u
wrdata ramp_1ms.txt v(vref)
.endc
.end
