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

Z1 = 0.34
PR = "sg13g2_pr"
SINK_COUNT = int(sys.argv[1]) if len(sys.argv) > 1 else 48
PD_COUNT = int(sys.argv[2]) if len(sys.argv) > 2 else 16
COPY_W = float(sys.argv[3]) if len(sys.argv) > 3 else 8.0
CS_SIDE = sys.argv[4] if len(sys.argv) > 4 else "26"
lines = []
count = {"l": 0}


def junction(w):
    area = w * Z1
    perim = 2 * (w + Z1)
    return f"ad={area:.3g}p as={area:.3g}p pd={perim:.3g}u ps={perim:.3g}u"


def lab(x, y, net, right=True):
    count["l"] += 1
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} sig_type=std_logic lab={net}}}")


def mos(kind, name, x, y, w, l, drain, gate, source, bulk, note, ng=1):
    fmt = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps"'
    lines.append(
        f"C {{{PR}/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l}u w={w:g}u ng={ng} m=1 "
        f"model=sg13_hv_{kind} spiceprefix=X\n{fmt}\n{junction(w)}}}")
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    lab(x + 20, y - 30, top)
    lab(x - 20, y, gate, right=False)
    lab(x + 20, y + 30, bottom)
    lab(x + 20, y, bulk)
    lines.append(f"T {{{note}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}")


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
* pawref_startup.sch  core start-up on a copy of the core current
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}"""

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

with open(os.path.join(HERE, "pawref_startup.sch"), "w") as handle:
    handle.write(header + "\n" + "\n".join(lines) + "\n")
