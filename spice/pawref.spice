* pawref  Pawref top level
* ----------------------------------------------------------------------------
* pawref.spice  Pawref top level, hand-written over the leaf cells
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Blocks, with a supply pin each and the buffer and core loops open
* ----------------------------------------------------------------------------

.subckt pawref_blocks vdd_core vdd_start vdd_trim vdd_buffer VSS VREF
+ TRIM[3] TRIM[2] TRIM[1] TRIM[0] fb inn ng ngate CEXT

xcore vdd_core VSS pg pc ng ngate
+ tap_15 tap_14 tap_13 tap_12 tap_11 tap_10 tap_9 tap_8 tap_7 tap_6 tap_5 tap_4 tap_3 tap_2 tap_1 tap_0 
+ pawref_core

xstartup vdd_start VSS pg pawref_startup

* SPICE folds case, so the select lines are named trim_sel and cext_sel
* to keep them apart from the pins TRIM[3:0] and CEXT.
xpins vdd_trim VSS pg TRIM[3] TRIM[2] TRIM[1] TRIM[0] CEXT
+ trim_sel[3] trim_sel[2] trim_sel[1] trim_sel[0] trim_sel_n[3] trim_sel_n[2] trim_sel_n[1] trim_sel_n[0]
+ cext_sel cext_sel_n pawref_pins

xtrim vdd_trim VSS
+ tap_15 tap_14 tap_13 tap_12 tap_11 tap_10 tap_9 tap_8 tap_7 tap_6 tap_5 tap_4 tap_3 tap_2 tap_1 tap_0 
+ trim_sel[3] trim_sel[2] trim_sel[1] trim_sel[0] trim_sel_n[3] trim_sel_n[2] trim_sel_n[1] trim_sel_n[0]
+ vtrim pawref_trim

xbuffer vdd_buffer VSS pg pc vtrim inn fb VREF cext_sel cext_sel_n pawref_buffer

* routes from the core to the buffer and start-up, about 150 um each
xwire_pg pg VSS cparasitic C=15f
xwire_pc pc VSS cparasitic C=15f
xwire_vtrim vtrim VSS cparasitic C=10f
.ends

* ----------------------------------------------------------------------------
* Pawref
* ----------------------------------------------------------------------------

.subckt pawref VDD VSS VREF TRIM[3] TRIM[2] TRIM[1] TRIM[0] CEXT
xblocks VDD VDD VDD VDD VSS VREF TRIM[3] TRIM[2] TRIM[1] TRIM[0] fb fb ng ng CEXT pawref_blocks
.ends
