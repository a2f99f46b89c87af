* ----------------------------------------------------------------------------
* core.inc  Core with start-up and trim tree for its noise
* ----------------------------------------------------------------------------

.include benches/stimulus.inc

* core loop closed as at the top level, trim tree at code 8
xcore vdd 0 pg pc ng ng
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ pawref_core
xstartup vdd 0 pg pawref_startup

* The tree's select lines come from the code levels of stimulus.inc, and
* their complements from ideal sources. The pin stages carry no signal, and
* with them the power-up stopped in a Q2 unit with 'timestep too small'.
Bsel_n3 sel_n3 0 V=v(vdd)-v(trim3)
Bsel_n2 sel_n2 0 V=v(vdd)-v(trim2)
Bsel_n1 sel_n1 0 V=v(vdd)-v(trim1)
Bsel_n0 sel_n0 0 V=v(vdd)-v(trim0)
xtrim vdd 0
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
+ trim3 trim2 trim1 trim0 sel_n3 sel_n2 sel_n1 sel_n0 vtrim pawref_trim

* routes as at the top level
xwire_pg pg 0 cparasitic C=15f
xwire_pc pc 0 cparasitic C=15f
xwire_vtrim vtrim 0 cparasitic C=10f
