* pair  Model block: equal-VGS pair with its cascodes
* ----------------------------------------------------------------------------
* pair.sp  Equal-VGS pair and cascodes on equal forced currents
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include devices.inc
.include benches/stimulus.inc

* MN1 side as in the core: MN1C's drain on the common gate, the source held
* at the VBE1 that the model predicts, so that the body bias is the core's.
* The current that reaches Q1 is read, because the shunt of
* benches/stimulus.inc on the inner nodes of the cell's many instances takes
* a few hundred ppm of it.
XMN1C ng ng d1 0 cell_pair_cascode_1
XMN1 d1 ng q1 0 cell_pair_1
Bsource q1 0 V = source_level(temper)

* MN2 side twice on the same gate, its source free on a current sink and
* MN2C's drain at two levels either side of the pc that the model predicts,
* so that the model can take the drain's effect at its own pc
XMN2C_low drain_low ng d2_low 0 cell_pair_cascode_2
XMN2_low d2_low ng r2_low 0 cell_pair_2
Bdrain_low drain_low 0 V = drain_low(temper)

* The second copy's gate follows ng through a buffer of its own, so that
* ng feeds the shunt of one MN2 side's gates as in the core, not two.
Egate gate_high 0 ng 0 1
XMN2C_high drain_high gate_high d2_high 0 cell_pair_cascode_2
XMN2_high d2_high gate_high r2_high 0 cell_pair_2
Bdrain_high drain_high 0 V = drain_high(temper)

* The predicted branch current times v(factor) in MN2, and v(ratio) times
* that in MN1, because ng moves VGS2 through the cascode as well, so that
* the VGS difference cannot be taken as two separate VGS curves.
Vfactor factor 0 dc 1
Vratio ratio 0 dc 1
Bforce 0 ng I = v(ratio) * v(factor) * branch_current(temper)
Bsink_low r2_low 0 I = v(factor) * branch_current(temper)
Bsink_high r2_high 0 I = v(factor) * branch_current(temper)

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vfactor 0.8 1.2 0.05 vratio 0.98 1.02 0.02
  wrdata pair_$celsius v(ng,q1) v(r2_low,q1) v(r2_high,q1) i(bsource) i(bdrain_low) i(bdrain_high)
end
.endc
.end
