* units  Model block: rppd units of R and kR
* ----------------------------------------------------------------------------
* units.sp  One rppd unit of each core string against temperature
* ----------------------------------------------------------------------------

.include corner.inc
.include model.inc
.include benches/stimulus.inc

* One unit of each string, its low end at the string's level, so that the
* body bias of each is met. 8 uA is the branch current at typical, and the
* unit does not depend on it (self-heating is off). These give the first
* current only, and the strings block the model's R and kR.
Xr r_top r_low 0 rppd w={unit_w} l={unit_l}
Vr_low r_low 0 dc 0.7
Ir 0 r_top dc 8u

Xk k_top k_low 0 rppd w={unit_w} l={unit_l}
Vk_low k_low 0 dc 0.9
Ik 0 k_top dc 8u

.control
set num_threads=1
foreach celsius -40 -25 -10 5 20 27 35 50 65 80 95 110 125
  set temp = $celsius
  op
  let r_ohm = v(r_top, r_low) / 8e-6
  let k_ohm = v(k_top, k_low) / 8e-6
  print r_ohm k_ohm > units_$celsius
end
.endc
.end
