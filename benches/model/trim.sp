* trim  Model block: trim tree at every code
* ----------------------------------------------------------------------------
* trim.sp  Trim tree at every code with its taps held at known levels
* ----------------------------------------------------------------------------

.include corner.inc
.include benches/stimulus.inc

* tap levels 3.6 mV apart near the core's own, tap[15] highest
Vlevel0 level0 0 dc 1.0150
Vlevel1 level1 0 dc 1.0186
Vlevel2 level2 0 dc 1.0222
Vlevel3 level3 0 dc 1.0258
Vlevel4 level4 0 dc 1.0294
Vlevel5 level5 0 dc 1.0330
Vlevel6 level6 0 dc 1.0366
Vlevel7 level7 0 dc 1.0402
Vlevel8 level8 0 dc 1.0438
Vlevel9 level9 0 dc 1.0474
Vlevel10 level10 0 dc 1.0510
Vlevel11 level11 0 dc 1.0546
Vlevel12 level12 0 dc 1.0582
Vlevel13 level13 0 dc 1.0618
Vlevel14 level14 0 dc 1.0654
Vlevel15 level15 0 dc 1.0690

* one tree a code, its select lines and their complements at the code's levels
xtree0 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 0 0 0 vdd vdd vdd vdd select0 pawref_trim
xtree1 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 0 0 vdd vdd vdd vdd 0 select1 pawref_trim
xtree2 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 0 vdd 0 vdd vdd 0 vdd select2 pawref_trim
xtree3 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 0 vdd vdd vdd vdd 0 0 select3 pawref_trim
xtree4 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 vdd 0 0 vdd 0 vdd vdd select4 pawref_trim
xtree5 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 vdd 0 vdd vdd 0 vdd 0 select5 pawref_trim
xtree6 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 vdd vdd 0 vdd 0 0 vdd select6 pawref_trim
xtree7 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ 0 vdd vdd vdd vdd 0 0 0 select7 pawref_trim
xtree8 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd 0 0 0 0 vdd vdd vdd select8 pawref_trim
xtree9 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd 0 0 vdd 0 vdd vdd 0 select9 pawref_trim
xtree10 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd 0 vdd 0 0 vdd 0 vdd select10 pawref_trim
xtree11 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd 0 vdd vdd 0 vdd 0 0 select11 pawref_trim
xtree12 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd vdd 0 0 0 0 vdd vdd select12 pawref_trim
xtree13 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd vdd 0 vdd 0 0 vdd 0 select13 pawref_trim
xtree14 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd vdd vdd 0 0 0 0 vdd select14 pawref_trim
xtree15 vdd 0 level15 level14 level13 level12 level11 level10 level9 level8 level7 level6 level5 level4 level3 level2 level1 level0
+ vdd vdd vdd vdd 0 0 0 0 select15 pawref_trim

.control
set num_threads=1
op
print v(level0) v(level15) > levels.txt
print v(select0) v(select1) v(select2) v(select3) v(select4) v(select5) v(select6) v(select7) v(select8) v(select9) v(select10) v(select11) v(select12) v(select13) v(select14) v(select15) > trim.txt
.endc
.end
