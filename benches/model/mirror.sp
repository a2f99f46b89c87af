* mirror  Model block: PMOS mirror and its cascodes
* ----------------------------------------------------------------------------
* mirror.sp  PMOS mirror with the diode forced and the copies held
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include benches/stimulus.inc

* diode side as in the core: MP2C's drain on pg, Rb down to pc, the
* predicted branch current times v(factor) drawn from pc. Rb is its units'
* resistance from the units block, as a conductance.
XMP2 s2 pg vdd vdd sg13_hv_pmos w={mirror_2_w} l={mirror_2_l} ng={mirror_2_ng}
+ ad={mirror_2_ad} as={mirror_2_as} pd={mirror_2_pd} ps={mirror_2_ps}
XMP2C pg pc s2 s2 sg13_hv_pmos w={mirror_cascode_2_w} l={mirror_cascode_2_l} ng={mirror_cascode_2_ng}
+ ad={mirror_cascode_2_ad} as={mirror_cascode_2_as} pd={mirror_cascode_2_pd} ps={mirror_cascode_2_ps}
Brb pg pc I = v(pg, pc) / bias_ohm(temper)
Vfactor factor 0 dc 1
Bforce pc 0 I = v(factor) * branch_current(temper)

* MP1 copy, its drain held at the ng that the model predicts
XMP1 s1 pg vdd vdd sg13_hv_pmos w={mirror_1_w} l={mirror_1_l} ng={mirror_1_ng}
+ ad={mirror_1_ad} as={mirror_1_as} pd={mirror_1_pd} ps={mirror_1_ps}
XMP1C drain_1 pc s1 s1 sg13_hv_pmos w={mirror_cascode_1_w} l={mirror_cascode_1_l} ng={mirror_cascode_1_ng}
+ ad={mirror_cascode_1_ad} as={mirror_cascode_1_as} pd={mirror_cascode_1_pd} ps={mirror_cascode_1_ps}
Vcopy_1 drain_1 held_1 dc 0
Bhold_1 held_1 0 V = copy_1_level(temper)

* MP3 copy, its drain held at the predicted top of kR
XMP3 s3 pg vdd vdd sg13_hv_pmos w={mirror_3_w} l={mirror_3_l} ng={mirror_3_ng}
+ ad={mirror_3_ad} as={mirror_3_as} pd={mirror_3_pd} ps={mirror_3_ps}
XMP3C drain_3 pc s3 s3 sg13_hv_pmos w={mirror_cascode_3_w} l={mirror_cascode_3_l} ng={mirror_cascode_3_ng}
+ ad={mirror_cascode_3_ad} as={mirror_cascode_3_as} pd={mirror_cascode_3_pd} ps={mirror_cascode_3_ps}
Vcopy_3 drain_3 held_3 dc 0
Bhold_3 held_3 0 V = copy_3_level(temper)

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vfactor 0.7 1.45 0.05
  wrdata mirror_$celsius i(vcopy_1) i(vcopy_3) v(vdd,pg) v(vdd,pc)
end

* the trim search's supply, at its temperature
alter vsupply dc=3.3
set temp = 27
dc vfactor 0.7 1.45 0.05
wrdata mirror_search i(vcopy_1) i(vcopy_3) v(vdd,pg) v(vdd,pc)
.endc
.end
