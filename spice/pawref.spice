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
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] 
+ pawref_core

xstartup vdd_start VSS pg pawref_startup

xtrim vdd_trim VSS
+ tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9] tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0] 
+ TRIM[3] TRIM[2] TRIM[1] TRIM[0] vtrim pawref_trim

* CEXT complement for the buffer's compensation switches. The pin's own
* input stage with its weak pull-down replaces this inverter.
xcext_p cext_n CEXT vdd_buffer vdd_buffer sg13_hv_pmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcext_n cext_n CEXT VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

xbuffer vdd_buffer VSS pg pc vtrim inn fb VREF CEXT cext_n pawref_buffer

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
