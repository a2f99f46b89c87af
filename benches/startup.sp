* startup  Pawref core and start-up currents at power-up
* ----------------------------------------------------------------------------
* startup.sp  Pawref core and start-up currents at power-up
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* own ammeters in the core and start-up supplies
Xdut vdd_core vdd_start vdd vdd 0 vref trim3 trim2 trim1 trim0 fb fb ng ng pawref_blocks
Vcore vdd vdd_core 0
Vstart vdd vdd_start 0
Cload vref 0 10p

* The kit's models stop a cold power-up near zero current with 'timestep too
* small' otherwise. The 10 pA current tolerance is far below the 0.2 uA that
* the start-up draws.
.option method=gear reltol=1e-4 itl4=100 abstol=1e-11

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) i(vcore) i(vstart)
tran 0.1u 110u 0 0.2u
wrdata startup_10us.txt i(vcore) i(vstart)

set corner_vdd = "$&corner_vdd"
alter @vsupply[pwl] = [ 0 0 1m $corner_vdd ]

* A 2 us step stalls near 0.7 V at slow_cold, with every current at nA
tran 1u 1.1m 0 1u
wrdata startup_1ms.txt i(vcore) i(vstart)
.endc
.end
