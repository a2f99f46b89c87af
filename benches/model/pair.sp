* pair  Model block: equal-VGS pair with its cascodes
* ----------------------------------------------------------------------------
* pair.sp  Equal-VGS pair and cascodes on equal forced currents
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include benches/stimulus.inc

* MN1 side as in the core: MN1C's drain on the common gate, the source held
* at the VBE1 that the model predicts, so that the body bias is the core's
XMN1C ng ng d1 0 sg13_hv_nmos w={pair_cascode_1_w} l={pair_cascode_1_l} ng={pair_cascode_1_ng}
+ ad={pair_cascode_1_ad} as={pair_cascode_1_as} pd={pair_cascode_1_pd} ps={pair_cascode_1_ps}
XMN1 d1 ng q1 0 sg13_hv_nmos w={pair_1_w} l={pair_1_l} ng={pair_1_ng}
+ ad={pair_1_ad} as={pair_1_as} pd={pair_1_pd} ps={pair_1_ps}
Bsource q1 0 V = source_level(temper)

* MN2 side twice on the same gate, its source free on a current sink and
* MN2C's drain at two levels that bracket pc at every corner, so that the
* model can take the drain's effect at its own pc
XMN2C_low drain_low ng d2_low 0 sg13_hv_nmos w={pair_cascode_2_w} l={pair_cascode_2_l} ng={pair_cascode_2_ng}
+ ad={pair_cascode_2_ad} as={pair_cascode_2_as} pd={pair_cascode_2_pd} ps={pair_cascode_2_ps}
XMN2_low d2_low ng r2_low 0 sg13_hv_nmos w={pair_2_w} l={pair_2_l} ng={pair_2_ng}
+ ad={pair_2_ad} as={pair_2_as} pd={pair_2_pd} ps={pair_2_ps}
Vdrain_low drain_low 0 dc {drain_low}

XMN2C_high drain_high ng d2_high 0 sg13_hv_nmos w={pair_cascode_2_w} l={pair_cascode_2_l} ng={pair_cascode_2_ng}
+ ad={pair_cascode_2_ad} as={pair_cascode_2_as} pd={pair_cascode_2_pd} ps={pair_cascode_2_ps}
XMN2_high d2_high ng r2_high 0 sg13_hv_nmos w={pair_2_w} l={pair_2_l} ng={pair_2_ng}
+ ad={pair_2_ad} as={pair_2_as} pd={pair_2_pd} ps={pair_2_ps}
Vdrain_high drain_high 0 dc {drain_high}

* equal currents, the predicted branch current times v(factor)
Vfactor factor 0 dc 1
Bforce 0 ng I = v(factor) * branch_current(temper)
Bsink_low r2_low 0 I = v(factor) * branch_current(temper)
Bsink_high r2_high 0 I = v(factor) * branch_current(temper)

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vfactor 0.7 1.45 0.05
  wrdata pair_$celsius v(ng,q1) v(r2_low,q1) v(r2_high,q1)
end
.endc
.end
