* blocks  Pawref supply current of each block
* ----------------------------------------------------------------------------
* blocks.sp  Pawref supply current of each block
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd_core vdd_start vdd_trim vdd_buffer 0 vref trim3 trim2 trim1 trim0
+ fb fb ng ng 0 pawref_blocks
Vcore vdd vdd_core 0
Vstart vdd vdd_start 0
Vtrim vdd vdd_trim 0
Vbuffer vdd vdd_buffer 0
Cload vref 0 10p

.option method=gear reltol=1e-4 itl4=100 abstol=1e-12

* currents after a 10 us power-up from the unpowered operating point
.control
set num_threads=1
save v(vref) i(vcore) i(vstart) i(vtrim) i(vbuffer) i(vsupply)
set corner_vdd = "$&corner_vdd"
alter vsupply dc=0
alter @vsupply[pwl] = [ 0 0 10u $corner_vdd ]
tran 0.1u 210u 0 0.1u
foreach block core start trim buffer
  meas tran mean_{$block} avg i(v{$block}) from=200u to=210u
  let current = mean_{$block} * 1e6
  echo "{$block}_ua = $&current"
end
meas tran mean_total avg i(vsupply) from=200u to=210u
let current = -mean_total * 1e6
echo "total_ua = $&current"
.endc
.end
