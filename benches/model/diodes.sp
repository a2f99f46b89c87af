* diodes  Model block: one npn13G2 of the diode groups
* ----------------------------------------------------------------------------
* diodes.sp  One diode-connected npn13G2 against current
* ----------------------------------------------------------------------------

.include corner.inc
.include benches/stimulus.inc

* Every device of Q1, Q2 and Q3 is this one at its group's current over its
* count, because the nominal devices are equal and share their nodes.
Xdevice q q 0 0 npn13G2 Nx=1 selft=0

* Device current as exp(v(lncurrent)), so that a linear sweep is a
* logarithmic one from 9 nA to 18 uA. That holds a whole group's current in
* one device, so a model that loses a group's count still gets a figure.
Vlog lncurrent 0 dc -16
Bforce 0 q I = exp(v(lncurrent))

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  dc vlog -18.5 -10.9 0.1
  wrdata diodes_$celsius v(q)
end
.endc
.end
