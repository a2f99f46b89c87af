* mos_cap  hv NMOS gate capacitance against its gate voltage
* ----------------------------------------------------------------------------
* mos_cap.sp  hv NMOS gate capacitance against its gate voltage
* ----------------------------------------------------------------------------
*
* The low-pass ahead of the buffer needs about 100 pF at the trim tap, near
* 1.04 V (design notes, section 13). One sg13_hv_nmos with its drain, source
* and body on VSS is driven at its gate; the capacitance per um2 of gate and
* its relative change per volt are printed at each gate voltage, to set it
* beside the MIM's 1.5 fF/um2. 10 by 10 um keeps the edges small against the
* area; the diffusions are 0.34 um long, as in the cells.

Vgate g 0 dc 0 ac 1
Xcap 0 g 0 0 sg13_hv_nmos w=10u l=10u ng=1 m=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.control
set num_threads=1
let area_um2 = 100
let levels = vector(17) * 0.1
let farads = vector(17) * 0
set slot = 0
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alter vgate dc=$level
  ac lin 1 1k 1k
  let farads[$slot] = imag(-i(vgate)) / (2 * pi * 1e3)
  let next = $slot + 1
  set slot = "$&next"
end
setplot const

* capacitance per um2 at the levels of the notes, and its slope at 1.04 V
* from the points at 1.0 and 1.1 V
let c_0v5_ff_um2 = farads[5] / area_um2 * 1e15
let c_0v8_ff_um2 = farads[8] / area_um2 * 1e15
let c_1v0_ff_um2 = farads[10] / area_um2 * 1e15
let c_1v2_ff_um2 = farads[12] / area_um2 * 1e15
let c_1v5_ff_um2 = farads[15] / area_um2 * 1e15
let slope_1v05_per_v = (farads[11] - farads[10]) / 0.1 / ((farads[11] + farads[10]) / 2)
echo "c_0v5_ff_um2 = $&c_0v5_ff_um2"
echo "c_0v8_ff_um2 = $&c_0v8_ff_um2"
echo "c_1v0_ff_um2 = $&c_1v0_ff_um2"
echo "c_1v2_ff_um2 = $&c_1v2_ff_um2"
echo "c_1v5_ff_um2 = $&c_1v5_ff_um2"
echo "slope_1v05_per_v = $&slope_1v05_per_v"
setscale levels
wrdata mos_cap.txt farads
.endc
.end
