* cext_powerup  Pawref power-up into an external decoupling capacitor
* ----------------------------------------------------------------------------
* cext_powerup.sp  Pawref power-up into an external decoupling capacitor
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 cext pawref
Cload vref 0 10p

* compensation for the external capacitor selected
Bcext cext_src 0 V=v(vdd)
Rcext cext_src cext 10k

* board decoupling from signoff sim --at cext=VALUE, behind 1 nH and 0.1 Ohm
* of bond wire and with 0.1 Ohm ESR
Lbond vref bond 1n
Rbond bond board 0.1
Resr board esr 0.1
Cext esr 0 {cext}

* The run lasts 2.5 ms a microfarad, time for 0.5 mA to charge the
* capacitor to 1.2 V twice over.
.csparam run_stop = {2.5e3 * cext}

.control
set num_threads=1
option klu
save v(vref)
set corner_vdd = "$&corner_vdd"
set run_stop = "$&run_stop"

* DC output from a 40 us power-up as in search.ngs, with the wire opened,
* because the power-up cannot charge microfarads and the capacitor carries
* no DC current
optran 0 0 0 0.07u 40u 0
alter rbond = 1e12
op
let dc_vref = v(vref)
echo $&dc_vref > dc.txt
alter rbond = 0.1

* 10 us supply ramp from the unpowered operating point, because the
* supply's DC value, which the initial operating point takes, is zero
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
tran 1u $run_stop 0 1u
wrdata cext_powerup.txt v(vref)
.endc
.end
