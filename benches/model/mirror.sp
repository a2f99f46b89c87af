* mirror  Model block: PMOS mirror and its cascodes
* ----------------------------------------------------------------------------
* mirror.sp  PMOS mirror with the diode forced and the copies held
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include devices.inc
.include benches/stimulus.inc

* diode side as in the core: MP2C's drain on pg, Rb down to pc, and the
* current that the model predicts for MN2C's drain, times v(factor), drawn
* from pc
XMP2 s2 pg vdd cell_mirror_2
XMP2C pg pc s2 cell_mirror_cascode_2
Vfactor factor 0 dc 1
Bforce pc 0 I = v(factor) * branch_current(temper)

* Rb as the core's own units. Its inner nodes carry the shunt of
* benches/stimulus.inc as in the core, and that current flows in MP2 beside
* the forced one.
Xrb pg pc 0 cell_bias

* MP1 copy, its drain held at the ng that the model predicts
XMP1 s1 pg vdd cell_mirror_1
XMP1C drain_1 pc s1 cell_mirror_cascode_1
Vcopy_1 drain_1 held_1 dc 0
Bhold_1 held_1 0 V = copy_1_level(temper)

* MP3 copy, its drain held at the predicted top of kR
XMP3 s3 pg vdd cell_mirror_3
XMP3C drain_3 pc s3 cell_mirror_cascode_3
Vcopy_3 drain_3 held_3 dc 0
Bhold_3 held_3 0 V = copy_3_level(temper)

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vfactor 0.8 1.2 0.05
  wrdata mirror_$celsius i(vcopy_1) i(vcopy_3) v(vdd,pg) v(vdd,pc)
end

* the trim search's supply, at its temperature
alter vsupply dc=3.3
set temp = 27
dc vfactor 0.8 1.2 0.05
wrdata mirror_search i(vcopy_1) i(vcopy_3) v(vdd,pg) v(vdd,pc)
.endc
.end
