* trim_midlevel  Pawref output and supply current with a pin between the rails
* ----------------------------------------------------------------------------
* trim_midlevel.sp  Pawref output and supply current with a pin between the rails
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref pin3 pin2 pin1 pin0 pinc pawref
Cload vref 0 10p

* Pin levels as shares of the supply, driven as in stimulus.inc (measure.py
* holds the times). Power-up at code 8 to 40 us, code 0 to 45 us, code 15 to
* 50 us and code 8 again. From 55 us TRIM[3], TRIM[2], TRIM[1] and TRIM[0]
* in turn ramp from their code-8 level to the other rail in 6 us and back in
* 6 us. CEXT stays low, because the output is unstable with CEXT high at
* any pin level.
Vshare3 share3 0 pwl(0 1 40u 1 40.01u 0 45u 0 45.01u 1 55u 1 61u 0 67u 1)
Vshare2 share2 0 pwl(0 0 45u 0 45.01u 1 50u 1 50.01u 0 67u 0 73u 1 79u 0)
Vshare1 share1 0 pwl(0 0 45u 0 45.01u 1 50u 1 50.01u 0 79u 0 85u 1 91u 0)
Vshare0 share0 0 pwl(0 0 45u 0 45.01u 1 50u 1 50.01u 0 91u 0 97u 1 103u 0)
Vsharec sharec 0 dc 0
Bpin3 pin3_src 0 V=v(vdd)*v(share3)
Bpin2 pin2_src 0 V=v(vdd)*v(share2)
Bpin1 pin1_src 0 V=v(vdd)*v(share1)
Bpin0 pin0_src 0 V=v(vdd)*v(share0)
Bpinc pinc_src 0 V=v(vdd)*v(sharec)
Rpin3 pin3_src pin3 10k
Rpin2 pin2_src pin2 10k
Rpin1 pin1_src pin1 10k
Rpin0 pin0_src pin0 10k
Rpinc pinc_src pinc 10k
Cpin3 pin3 0 1p
Cpin2 pin2 0 1p
Cpin1 pin1 0 1p
Cpin0 pin0 0 1p
Cpinc pinc 0 1p

.control
set num_threads=1
option klu
save v(vref) i(vsupply)
set corner_vdd = "$&corner_vdd"

* One transient, because the transient operating point inside a DC sweep,
* which would keep each pin's state as well, stops with 'timestep too small'.
* The power-up is that of benches/sweep.ngs. Steps are held to 0.2 us,
* because 0.5 us stopped the HBT model at a threshold crossing.
optran 1 1 1 0.1u 10u 0
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 1u $corner_vdd ]
tran 0.1u 103u 0 0.2u
let idd = -i(vsupply)
wrdata midlevel.txt v(vref) idd
.endc
.end
