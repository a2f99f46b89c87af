* pins  Pawref pin input stages: thresholds, defaults and leakage
* ----------------------------------------------------------------------------
* pins.sp  Pawref pin input stages: thresholds, defaults and leakage
* ----------------------------------------------------------------------------

* The input stages alone, each pin driven by an ideal source and held at its
* default level (code 8 and bare use) unless swept
Xdut vdd 0 pg pin3 pin2 pin1 pin0 pinc true3 true2 true1 true0 comp3 comp2 comp1 comp0 cext cext_n
+ pawref_pins
Vsupply vdd 0 dc 0

* core unit at its typical 8 uA, on its own supply so that Vsupply carries
* the stages alone
Ebias vdd_bias 0 vdd 0 1
XMC pg pg vdd_bias vdd_bias sg13_hv_pmos w=32u l=10u ng=4 m=1 ad=6.08p as=8.48p pd=33.52u ps=50.12u
Ibias pg 0 dc 8u
Vpin3 pin3 0 dc 0
Vpin2 pin2 0 dc 0
Vpin1 pin1 0 dc 0
Vpin0 pin0 0 dc 0
Vpinc pinc 0 dc 0
.csparam corner_vdd = {vdd}
.option method=gear reltol=1e-4 abstol=1e-15 rshunt=1e11

.control
set num_threads=1
save v(pin0) v(true0) v(comp0) i(vsupply) i(vpin3) i(vpin0) i(vpinc)
set high = "$&corner_vdd"
let half_vdd = $high / 2

* One transient from an unpowered start, which gives each stage the state
* that it powers up in. TRIM[0] ramps up from 10 us and down from 60 us at
* 0.07 V/us, slow enough for every stage to follow. From 120 us each pin is
* driven against its default.
alter @vsupply[pwl] = [ 0 0 1u $high ]
alter @vpin3[pwl] = [ 0 0 1u $high 120u $high 120.01u 0 ]
alter @vpin0[pwl] = [ 0 0 10u 0 60u $high 110u 0 120u 0 120.01u $high ]
alter @vpinc[pwl] = [ 0 0 120u 0 120.01u $high ]
optran 1 1 1 0.1u 10u 0
tran 0.1u 140u 0 0.2u

let idd = -i(vsupply)
meas tran idd_static find idd at=9u
meas tran rising_v find v(pin0) when v(true0)=half_vdd rise=1
meas tran falling_v find v(pin0) when v(true0)=half_vdd fall=1
meas tran idd_up max idd from=10u to=60u
meas tran idd_down max idd from=60u to=110u
let hysteresis = rising_v - falling_v
let static = idd_static * 1e6
let crowbar_up = (idd_up - idd_static) * 1e6
let crowbar_down = (idd_down - idd_static) * 1e6
echo "rising_threshold_v = $&rising_v"
echo "falling_threshold_v = $&falling_v"
echo "hysteresis_v = $&hysteresis"
echo "static_ua = $&static"
echo "crowbar_rising_ua = $&crowbar_up"
echo "crowbar_falling_ua = $&crowbar_down"

* leakage at the default levels, default currents against driven pins
meas tran leak3 find i(vpin3) at=119u
meas tran leak0 find i(vpin0) at=119u
meas tran pull_up find i(vpin3) at=139u
meas tran pull_down find i(vpin0) at=139u
meas tran pull_cext find i(vpinc) at=139u
meas tran true_high find v(true0) at=139u
meas tran comp_low find v(comp0) at=139u
let leakage3 = abs(leak3) * 1e9
let leakage0 = abs(leak0) * 1e9
let default3 = abs(pull_up) * 1e6
let default0 = abs(pull_down) * 1e6
let defaultc = abs(pull_cext) * 1e6
echo "default_trim3_ua = $&default3"
echo "default_trim0_ua = $&default0"
echo "default_cext_ua = $&defaultc"
echo "leakage_trim3_na = $&leakage3"
echo "leakage_trim0_na = $&leakage0"
echo "trim0_true_v = $&true_high"
echo "trim0_complement_v = $&comp_low"
.endc
.end
