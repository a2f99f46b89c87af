* converter  Pawref output under a converter's switched reference input
* ----------------------------------------------------------------------------
* converter.sp  Pawref under a converter's switched reference input
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 cext pawref
Cload vref 0 10p

* compensation for the bare output
Vcext cext 0 dc 0

* ----------------------------------------------------------------------------
* Converter reference input
* ----------------------------------------------------------------------------

* Connect and empty phases, 1 when on, at 125 kS/s: the 10 pF input is
* connected to VREF for 4 us from 2 us on, then emptied to VSS for 4 us,
* with 2 ns edges and 10 ns between one switch opening and the other
* closing. The input is empty before the first conversion.
Vconnect connect 0 pulse(0 1 2u 2n 2n 3.986u 8u)
Vempty empty 0 pulse(1 0 1.988u 2n 2n 4.01u 8u)

* VDD-domain gate drivers with 500 Ohm of output resistance, a clock
* buffer of modest size
Bconnect connect_src 0 V=v(vdd)*v(connect)
Bconnect_n connect_n_src 0 V=v(vdd)*(1-v(connect))
Bempty empty_src 0 V=v(vdd)*v(empty)
Rconnect connect_src connect_gate 500
Rconnect_n connect_n_src connect_n_gate 500
Rempty empty_src empty_gate 500

* Transmission gate of 570 Ohm near 1.2 V and a discharge switch of
* 360 Ohm (typical): with the 10 pF input they settle in tens of ns, far
* inside each 4 us phase, so the error left at the end is the buffer's.
Xconnect_n vref connect_gate sample 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
Xconnect_p vref connect_n_gate sample vdd sg13_hv_pmos w=8u l=0.45u ng=1 m=1
+ ad=2.72p as=2.72p pd=16.68u ps=16.68u
Xempty sample empty_gate 0 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
+ ad=1.36p as=1.36p pd=8.68u ps=8.68u
Csample sample 0 10p

.control
set num_threads=1
option klu
save v(vref) v(connect)

* The code stays at 8 from stimulus.inc, because the error is a difference
* from the unloaded output and the 16-code search would double the run.

* running state from a 40 us power-up, as in search.ngs
optran 0 0 0 0.07u 40u 0

* Eight conversions: the first five let the output reach its periodic
* state, and measure.py takes the errors of the last three. The steps are
* held to 0.1 us, because the output at the end of the connect
* phase is the tail of a recovery from 0.6 V: steps of 0.2 us moved the
* error by +60 uV and a truncation tolerance of 50 by -630 uV.
tran 0.1u 62.2u
wrdata converter_bare.txt v(vref) v(connect)
.endc
.end
