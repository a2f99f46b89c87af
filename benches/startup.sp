* startup  Pawref core and start-up currents at power-up
* ----------------------------------------------------------------------------
* startup.sp  Pawref core and start-up currents at power-up
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* own ammeters in the core and start-up supplies
Xdut vdd_core vdd_start vdd vdd 0 vref trim3 trim2 trim1 trim0 fb fb ng ng 0 pawref_blocks
Vcore vdd vdd_core 0
Vstart vdd vdd_start 0
Cload vref 0 10p

.control
set num_threads=1
* KLU solver: a quarter to a third less time, the same figures
option klu
save v(vref) v(vdd) v(vdd_src) i(vcore) i(vstart)

* Both ramps start from the unpowered operating point, because the supply's
* DC value, which the initial operating point takes, is set to zero. Steps
* are held to 0.1 us on the 10 us ramp and 0.5 us on the 1 ms ramp, because
* longer ones stop the HBT model near zero current.
set corner_vdd = "$&corner_vdd"
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
tran 0.1u 110u 0 0.1u
wrdata startup_10us.txt i(vcore) i(vstart)

alter @vsupply[pwl] = [ 0 0 1m $corner_vdd ]
tran 1u 1.1m 0 0.5u
wrdata startup_1ms.txt i(vcore) i(vstart)
.endc
.end
