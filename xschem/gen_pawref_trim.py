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

Z1 = 0.34
PR = "sg13g2_pr"
lines = []


def junction(w):
    area = w * Z1
    perim = 2 * (w + Z1)
    return f"ad={area:.3g}p as={area:.3g}p pd={perim:.3g}u ps={perim:.3g}u"


def label(x, y, net, right, name):
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name={name} sig_type=std_logic lab={net}}}")


count = {"l": 0}


def lab(x, y, net, right=True):
    count["l"] += 1
    label(x, y, net, right, f"l{count['l']}")


def mos(kind, name, x, y, w, l, drain, gate, source, bulk, note):
    fmt = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'
    lines.append(
        f"C {{{PR}/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w}u ng=1 m=1 "
        f"model=sg13_hv_{kind} spiceprefix=X\n{fmt}\n{junction(w)}}}")
    if kind == "nmos":
        top, bottom = drain, source
    else:
        top, bottom = source, drain
    lab(x + 20, y - 30, top)
    lab(x - 20, y, gate, right=False)
    lab(x + 20, y + 30, bottom)
    lab(x + 20, y, bulk)
    lines.append(f"T {{{note}}} {x + 110} {y - 10} 0 0 0.2 0.2 {{}}")


def cpara(name, x, y, net, value, note):
    lines.append(f"C {{{PR}/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    lab(x, y - 30, net)
    lab(x, y + 30, "vss")
    lines.append(f"T {{{note}}} {x + 30} {y - 10} 0 0 0.2 0.2 {{}}")


def pin(kind, name, x, y, net):
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} lab={net}}}")
    lab(x, y, net)


def title(text, x, y, size=0.5):
    lines.append(f"T {{{text}}} {x} {y} 0 0 {size} {size} {{}}")


header = """v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* pawref_trim.sch  16:1 tap selector for the trim code
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}"""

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

with open(os.path.join(HERE, "pawref_trim.sch"), "w") as handle:
    handle.write(header + "\n" + "\n".join(lines) + "\n")
