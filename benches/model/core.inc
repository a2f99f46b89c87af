* ----------------------------------------------------------------------------
* core.inc  Core with start-up and trim tree for its noise
* ----------------------------------------------------------------------------

.include benches/stimulus.inc

* core loop closed as at the top level, trim tree behind its pin stages at code 8
xcore vdd 0 pg pc ng ng
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ pawref_core
xstartup vdd 0 pg pawref_startup
xpins vdd 0 trim3 trim2 trim1 trim0 0 sel3 sel2 sel1 sel0 sel_n3 sel_n2 sel_n1 sel_n0 cext_sel cext_sel_n
+ pawref_pins
xtrim vdd 0
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ sel3 sel2 sel1 sel0 sel_n3 sel_n2 sel_n1 sel_n0 vtrim pawref_trim

* routes as at the top level
xwire_pg pg 0 cparasitic C=15f
xwire_pc pc 0 cparasitic C=15f
xwire_vtrim vtrim 0 cparasitic C=10f
