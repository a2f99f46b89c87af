#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_pawref_trim.py  Types out the trim tree schematic
# ----------------------------------------------------------------------------
#
# pawref_trim.sch beside this script is its output; edit the sizes here and
# rerun it rather than editing the schematic.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

from sheet import PR, Sheet  # noqa: E402

sheet = Sheet(note_x=110)
lines = sheet.lines
lab, mos, cpara, pin, title = sheet.lab, sheet.mos, sheet.cpara, sheet.pin, sheet.title


# ports
title("Ports", -900, -760)
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "tap[15:0]"),
         ("ipin", "trim[3:0]"), ("opin", "vtrim")]
for i, (kind, net) in enumerate(ports):
    pin(kind, f"p{i + 1}", -860, -700 + 40 * i, net)

# complement inverters
title("Complement inverters", 0, -900)
for bit in range(4):
    x = 400 * bit
    mos("pmos", f"MP{bit}", x, -770, 1, 0.45, f"trim_n{bit}", f"trim[{bit}]", "vdd", "vdd",
        "1u/0.45u, static pin, small load")
    mos("nmos", f"MN{bit}", x, -650, 0.5, 0.45, f"trim_n{bit}", f"trim[{bit}]", "vss", "vss",
        "0.5u/0.45u, static pin, small load")

# switch tree
title("Switch tree, trim[0] switches the taps", 0, -540)
note = "4u/0.45u, 0.6k, path below 3k"
inputs = [f"tap[{k}]" for k in range(16)]
names = {0: "stage1_", 1: "stage2_", 2: "stage3_"}
switch = 0
for level in range(4):
    x = 400 * level
    outputs = []
    pitch = 140 * (2 ** level)
    for k in range(len(inputs) // 2):
        out = "vtrim" if level == 3 else f"{names[level]}{k}"
        outputs.append(out)
        for side in range(2):
            index = 2 * k + side
            y = -440 + pitch * index + 70 * (2 ** level - 1)
            gate = f"trim[{level}]" if side else f"trim_n{level}"
            switch += 1
            mos("nmos", f"MS{switch}", x, y, 4, 0.45, inputs[index], gate, out, "vss", note)
    inputs = outputs

# wire loads
title("Estimated wire loads", 1700, -540)
cpara("C1", 1720, -420, "vtrim", "30f", "route to the buffer input")
cpara("C2", 1720, -300, "trim_n0", "15f", "gate line along eight switches")
cpara("C3", 1720, -180, "trim[0]", "15f", "gate line along eight switches")

sheet.write(os.path.join(HERE, "pawref_trim.sch"), "pawref_trim", "16:1 tap selector for the trim code")
