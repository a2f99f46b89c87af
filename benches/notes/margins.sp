* margins  Pawref node voltages and MOS saturation margins
* ----------------------------------------------------------------------------
* margins.sp  Pawref node voltages and MOS saturation margins
* ----------------------------------------------------------------------------

.include spice/pawref.spice
.include benches/stimulus.inc

Xdut vdd 0 vref trim3 trim2 trim1 trim0 0 pawref
Cload vref 0 10p

.control
set num_threads=1
save all
source benches/search.ngs

* nodes at the corner, with the code chosen at 27 C and 3.3 V
let level = v(xdut.ng)
echo "node_ng_v = $&level"
foreach node pg pc vtrim
  let level = v(xdut.xblocks.{$node})
  echo "node_{$node}_v = $&level"
end
foreach node q1 q2 q3 d1 d2 s1 s2 s3
  let level = v(xdut.xblocks.xcore.{$node})
  echo "node_{$node}_v = $&level"
end
let level = v(vref)
echo "node_vref_v = $&level"

* drain-source voltage above saturation, and drain current
set cell = core
set model = nsg13_hv_pmos
foreach device mp1 mp2 mp3 mp1c mp2c mp3c
  let vds = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vds])
  let vdss = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vdss])
  let margin = vds - vdss
  let current = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[ids]) * 1e6
  echo "{$cell}_{$device}_vds_v = $&vds"
  echo "{$cell}_{$device}_margin_v = $&margin"
  echo "{$cell}_{$device}_ua = $&current"
end

set cell = core
set model = nsg13_hv_nmos
foreach device mn1 mn2 mn1c mn2c
  let vds = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vds])
  let vdss = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vdss])
  let margin = vds - vdss
  let current = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[ids]) * 1e6
  echo "{$cell}_{$device}_vds_v = $&vds"
  echo "{$cell}_{$device}_margin_v = $&margin"
  echo "{$cell}_{$device}_ua = $&current"
end

set cell = buffer
set model = nsg13_hv_pmos
foreach device mtail mtailc m1 m2 mload mloadc
  let vds = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vds])
  let vdss = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vdss])
  let margin = vds - vdss
  let current = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[ids]) * 1e6
  echo "{$cell}_{$device}_vds_v = $&vds"
  echo "{$cell}_{$device}_margin_v = $&margin"
  echo "{$cell}_{$device}_ua = $&current"
end

set cell = buffer
set model = nsg13_hv_nmos
foreach device m3 m4 m5 mcl
  let vds = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vds])
  let vdss = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[vdss])
  let margin = vds - vdss
  let current = abs(@n.xdut.xblocks.x{$cell}.x{$device}.{$model}[ids]) * 1e6
  echo "{$cell}_{$device}_vds_v = $&vds"
  echo "{$cell}_{$device}_margin_v = $&margin"
  echo "{$cell}_{$device}_ua = $&current"
end
.endc
.end
