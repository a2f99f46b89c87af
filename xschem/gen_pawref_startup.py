#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_pawref_startup.py  Types out the start-up schematic
# ----------------------------------------------------------------------------
#
# pawref_startup.sch beside this script is its output; edit the sizes here and
# rerun it rather than editing the schematic.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from sheet import PR, Sheet  # noqa: E402

# sizes: sink and pull-down stack lengths, copy width (um), hold-down side (um)
SINK_COUNT = 48
PD_COUNT = 16
COPY_W = 8.0
CS_SIDE = "26"

sheet = Sheet(note_x=90)
lines = sheet.lines
lab, mos, cpara, pin, title = sheet.lab, sheet.mos, sheet.cpara, sheet.pin, sheet.title


# ports
title("Ports", -500, -460)
for i, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"), ("iopin", "pg")]):
    pin(kind, f"p{i + 1}", -460, -400 + 40 * i, net)

# current copy against the sink
title("Copy against sink", 0, -460)
lines.append("T {The sink is always on, so a core that stops at any time is\n"
             "restarted and the operating point has one solution. It sinks\n"
             "0.21 uA at typical and 0.39 uA with fast MOS at -40 C and 3.6 V,\n"
             "which is the start-up's whole idle current. The copy beats it\n"
             "at 0.04 to 0.27 of the running core current.} -300 -640 0 0 0.2 0.2 {}")
mos("pmos", "MPC", 0, -360, COPY_W, 10, "sense", "pg", "vdd", "vdd",
    f"{COPY_W:g}u/10u, a quarter of the 32u/10u core unit")
for k in range(SINK_COUNT):
    top = "sense" if k == 0 else f"sink{k}"
    bottom = "vss" if k == SINK_COUNT - 1 else f"sink{k + 1}"
    mos("nmos", f"MK{k + 1}", 0, -240 + 120 * k, 0.3, 10, top, "vdd", bottom, "vss",
        f"0.3u/10u, {SINK_COUNT} in series, about 0.2 uA")

# inverter
title("Inverter", 560, -460)
mos("pmos", "MPI", 560, -360, 1, 1, "kick", "sense", "vdd", "vdd",
    "1u/1u, no static current")
mos("nmos", "MNI", 560, -240, 1, 1, "kick", "sense", "vss", "vss",
    "1u/1u, no static current")

# pull-down
title("Pull-down", 1120, -460)
for k in range(PD_COUNT):
    top = "pg" if k == 0 else f"pull{k}"
    bottom = "vss" if k == PD_COUNT - 1 else f"pull{k + 1}"
    mos("nmos", f"MD{k + 1}", 1120, -360 + 120 * k, 0.3, 10, top, "kick", bottom, "vss",
        f"0.3u/10u, {PD_COUNT} in series keep the injection below the release")

# hold-down capacitor
lines.append(f"C {{{PR}/cap_cmim.sym}} 560 0 0 0 {{name=CS model=cap_cmim w={CS_SIDE}e-6 l={CS_SIDE}e-6 m=1 spiceprefix=X}}")
lab(560, -30, "sense")
lab(560, 30, "vss")
lines.append(f"T {{{CS_SIDE}u x {CS_SIDE}u, holds sense low while VDD ramps}} 590 -10 0 0 0.2 0.2 {{}}")

# wire loads
title("Estimated wire loads", 560, 120)
cpara("C1", 560, 240, "pg", "20f", "route to the core")

sheet.write(os.path.join(HERE, "pawref_startup.sch"), "pawref_startup", "core start-up on a copy of the core current")
