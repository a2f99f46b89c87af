* strings  Model block: R and kR strings of the core
* ----------------------------------------------------------------------------
* strings.sp  R and kR strings on their predicted currents
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include devices.inc
.include benches/stimulus.inc

* R between MN2's source and Q2, fed with the predicted current in MN2 and
* its foot held at the predicted VBE2. The shunt of benches/stimulus.inc on
* the units' inner nodes takes part of the current before the foot, as in
* the core, so the current that reaches the foot is read.
Xr r2 q2 0 cell_r_string
Bforce_r 0 r2 I = branch_current(temper)
Bhold_r q2 0 V = q2_level(temper)

* kR between MP3C's drain and Q3 on the predicted output current, its foot
* at the predicted VBE3
Xk tap15 tap14 tap13 tap12 tap11 tap10 tap9 tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 q3 0
+ cell_kr_string
Bforce_k 0 tap15 I = output_current(temper)
Bhold_k q3 0 V = q3_level(temper)

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  op
  print v(r2,q2) i(bhold_r) i(bhold_k) v(tap0,q3) v(tap1,q3) v(tap2,q3) v(tap3,q3) v(tap4,q3) v(tap5,q3) v(tap6,q3) v(tap7,q3) v(tap8,q3) v(tap9,q3) v(tap10,q3) v(tap11,q3) v(tap12,q3) v(tap13,q3) v(tap14,q3) v(tap15,q3) > strings_$celsius
end
.endc
.end
