* trim_open  Pawref output with the trim pins left open
* ----------------------------------------------------------------------------
* trim_open.sp  Pawref output with the trim pins left open
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref pin3 pin2 pin1 pin0 pinc pawref
Cload vref 0 10p

* pads and routes
Cpin3 pin3 0 1p
Cpin2 pin2 0 1p
Cpin1 pin1 0 1p
Cpin0 pin0 0 1p
Cpinc pinc 0 1p

* The pins stay open through the power-up and are joined to the code-8
* levels of stimulus.inc at 40 us (measure.py holds these times). Each join
* is a conductance of 10 mS times v(connect), so before 40 us it is exactly
* zero and the pins see no source at all.
Vconnect connect 0 pwl(0 0 40u 0 40.01u 1)
Bjoin3 trim3 pin3 I=1e-2*v(connect)*(v(trim3)-v(pin3))
Bjoin2 trim2 pin2 I=1e-2*v(connect)*(v(trim2)-v(pin2))
Bjoin1 trim1 pin1 I=1e-2*v(connect)*(v(trim1)-v(pin1))
Bjoin0 trim0 pin0 I=1e-2*v(connect)*(v(trim0)-v(pin0))
Bjoinc 0 pinc I=1e-2*v(connect)*(0-v(pinc))

.control
set num_threads=1
option klu
save v(vref) v(connect)
set corner_vdd = "$&corner_vdd"

* One power-up as in benches/sweep.ngs, then 5 us with the pins driven. An
* open TRIM[3] reaches its threshold through its pull-up and the pad's 1 pF
* well before 40 us at every corner, and the output then settles as after
* a code change.
optran 1 1 1 0.1u 10u 0
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 1u $corner_vdd ]
tran 0.1u 45u 0 0.5u
wrdata open.txt v(vref) v(connect)
.endc
.end
