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

* board decoupling from signoff sim --at cext=VALUE, behind 0.1 Ohm of bond
* wire and with 0.1 Ohm ESR. The wire's 1 nH of the loop bench is left out:
* with the 10 pF on VREF it rings at 1.6 GHz with a Q of 100, which held the
* time steps to fractions of a nanosecond for milliseconds, and it moves
* nothing on the time scale of the charge.
Rbond vref board 0.1
Resr board esr 0.1
Cext esr 0 {cext}

* The run lasts 0.5 ms and 1 ms a microfarad. The output stage charges
* 0.47 uF to within 1% in about 0.1 ms at typical, so the run leaves room
* for the slow corners and the ESR's settling.
.csparam run_stop = {0.5e-3 + 1e3 * cext}

.control
set num_threads=1
option klu
save v(vref)
set corner_vdd = "$&corner_vdd"
set run_stop = "$&run_stop"

* DC output from a 40 us power-up as in search.ngs, with the wire opened,
* because the power-up cannot charge microfarads and the capacitor carries
* no DC current, and with CEXT open, because CEXT high without the capacitor
* leaves the loop unstable (1.02 V came out so at typical). CEXT moves no
* DC level.
optran 0 0 0 0.07u 40u 0
alter rbond = 1e12
alter rcext = 1e12
op
let dc_vref = v(vref)
echo $&dc_vref > dc.txt
alter rbond = 0.1
alter rcext = 10k

* 10 us supply ramp from the unpowered operating point, because the
* supply's DC value, which the initial operating point takes, is zero
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
* Steps are held to 0.1 us, because 1 us steps stopped the HBT model near
* zero current 1.2 us into the ramp, as in ramp.sp.
tran 1u $run_stop 0 0.1u
wrdata cext_powerup.txt v(vref)
.endc
.end
