* loop  Pawref buffer loop gain
* ----------------------------------------------------------------------------
* loop.sp  Pawref buffer loop gain
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

* loop broken between the divider tap and the inverting input
Xdut vdd vdd vdd vdd 0 vref trim3 trim2 trim1 trim0 fb inn pawref_blocks
Vinject inn fb dc 0 ac 1
Cload vref 0 10p

.control
set num_threads=1
save v(vref) v(vdd) v(vdd_src) v(tprobe) v(fb) v(inn)
source benches/search.ngs
ac dec 20 10 100meg
let loop_gain = -v(fb) / v(inn)
wrdata loop.txt real(loop_gain) imag(loop_gain)
.endc
.end
