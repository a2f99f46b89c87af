* release  Pawref start-up release against its copy of the core current
* ----------------------------------------------------------------------------
* release.sp  Pawref start-up release against its copy of the core current
* ----------------------------------------------------------------------------

* The start-up alone, with pg swept down from the supply. Its copy device
* carries the sink current once sense rises, and the pull-down releases
* where kick falls through half the supply.
Xdut vdd 0 pg pawref_startup
Vsupply vdd 0 dc {vdd}
Vpg vdd pg dc 0
.csparam half_vdd = {vdd / 2}

.control
set num_threads=1
save v(xdut.kick) @n.xdut.xmpc.nsg13_hv_pmos[ids]
set half = "$&half_vdd"
dc vpg 0 1.6 0.002
let copy = abs(@n.xdut.xmpc.nsg13_hv_pmos[ids])
meas dc release_vsg find v-sweep when v(xdut.kick)=$half fall=1
meas dc release_copy find copy when v(xdut.kick)=$half fall=1
let core_ua = 4 * release_copy * 1e6
echo "release_vsg_v = $&release_vsg"
echo "release_core_ua = $&core_ua"
.endc
.end
