#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_pawref_buffer.py  Types out the buffer schematic from its sizes
# ----------------------------------------------------------------------------
#
# pawref_buffer.sch beside this script is its output; edit the sizes here and
# rerun it rather than editing the schematic.

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "pawref_buffer.sch")
sys.path.insert(0, HERE)

from sheet import junctions  # noqa: E402

# sizes (um)
PAIR    = dict(w=400, l=2, ng=16)
MIRROR  = dict(w=20, l=20, ng=2)
STAGE2  = dict(w=80, l=2, ng=8)
TAIL    = dict(w=32, l=10, ng=4)
TAILC   = dict(w=24, l=3, ng=4)
LOAD    = dict(w=40, l=10, ng=5)
LOADC   = dict(w=30, l=3, ng=5)
DIV     = dict(w=1, l=96)
RZ      = dict(w=1, l=46)
CC      = dict(w=60, l=60, count=4)
CFF     = dict(w=51, l=51)
CLAMP_BIAS   = dict(w=8, l=10, ng=1)
CLAMP_STACK  = dict(w=80, l=1, ng=8)
CLAMP        = dict(w=20, l=1, ng=2)


def num(x):
    return f"{x:.4g}"


lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


def text(s, x, y, size=0.25, layer=None):
    extra = f"layer={layer}" if layer is not None else ""
    lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{{extra}}}")


def label(x, y, net, right):
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} sig_type=std_logic lab={net}}}")


def mos(kind, name, x, y, d, g, s, b, size, why):
    w, l, ng = size["w"], size["l"], size["ng"]
    ad, as_, pd, ps = junctions(w, ng)
    model = f"sg13_hv_{kind}"
    lines.append(
        f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={num(l)}u w={num(w)}u ng={ng} m=1 "
        f"model={model} spiceprefix=X\n"
        f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m ad=@ad as=@as pd=@pd ps=@ps\"\n"
        f"ad={num(ad)}p as={num(as_)}p pd={num(pd)}u ps={num(ps)}u}}")
    top, bottom = (s, d) if kind == "pmos" else (d, s)
    label(x + 20, y - 30, top, True)
    label(x - 20, y, g, False)
    label(x + 20, y + 30, bottom, True)
    label(x + 20, y, b, True)
    text(why, x - 60, y + 50, 0.2, 4)


def res(name, x, y, p, m, size, body, why=None):
    lines.append(
        f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={num(size['w'])}e-6 l={num(size['l'])}e-6 "
        f"model=rppd body={body} spiceprefix=X b=0 m=1}}")
    label(x, y - 30, p, True)
    label(x, y + 30, m, True)
    if why:
        text(why, x - 60, y + 50, 0.2, 4)


def cmim(name, x, y, top, bottom, size, why=None):
    lines.append(
        f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim "
        f"w={num(size['w'])}e-6 l={num(size['l'])}e-6 m=1 spiceprefix=X}}")
    label(x, y - 30, top, True)
    label(x, y + 30, bottom, True)
    if why:
        text(why, x - 60, y + 50, 0.2, 4)


def cpara(name, x, y, net, value, why):
    lines.append(f"C {{sg13g2_pr/cap_cpara.sym}} {x} {y} 0 0 {{name={name} model=cparasitic C={value} spiceprefix=X}}")
    label(x, y - 30, net, True)
    label(x, y + 30, "vss", True)
    text(why, x - 40, y + 50, 0.2, 4)


def pin(kind, x, y, net):
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(lines)} lab={net}}}")
    label(x, y, net, kind != "ipin")


# ports, in .subckt order
text("pawref_buffer  two-stage Miller buffer, gain 23/20", -1000, -760, 0.5)
text("Ports", -1000, -640, 0.4)
ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "pg"), ("ipin", "pc"),
         ("ipin", "inp"), ("ipin", "inn"), ("iopin", "fb"), ("opin", "out")]
for index, (kind, net) in enumerate(ports):
    pin(kind, -880, -560 + 50 * index, net)
text("inn and fb are tied at the top level.\nThey are separate ports so a testbench\ncan break the loop between them.",
     -1000, -120, 0.25)

# first stage
text("First stage", -400, -760, 0.4)
mos("pmos", "MTAIL", -150, -640, "tailc", "pg", "vdd", "vdd", TAIL,
    "tail 8 uA, one core mirror unit")
mos("pmos", "MTAILC", -150, -460, "tail", "pc", "tailc", "tailc", TAILC,
    "tail cascode, core MPC unit,\nown n-well")
mos("pmos", "M1", -300, -220, "x", "inp", "tail", "tail", PAIR,
    "pair, weak inversion at 4 uA,\n800 um2 for 1/f and offset")
mos("pmos", "M2", 50, -220, "mir", "inn", "tail", "tail", PAIR,
    "pair, same as M1")
mos("nmos", "M3", -300, 40, "x", "mir", "vss", "vss", MIRROR,
    "mirror load, long L\nkeeps gm4 far below gm1")
mos("nmos", "M4", 50, 40, "mir", "mir", "vss", "vss", MIRROR,
    "mirror diode, same as M3")

# second stage and compensation
text("Second stage", 400, -760, 0.4)
mos("pmos", "MLOAD", 1000, -640, "loadc", "pg", "vdd", "vdd", LOAD,
    "load 10 uA, five fingers\nof the core unit's four")
mos("pmos", "MLOADC", 1000, -460, "out", "pc", "loadc", "loadc", LOADC,
    "load cascode, five fingers\nof the core MPC, own n-well")
mos("nmos", "M5", 1000, 40, "out", "x", "vss", "vss", STAGE2,
    "weak inversion at 8 uA\nfor gm2 near 150 uS")
res("RZ", 400, -220, "x", "zc", RZ, "vss", "nulling resistor,\nnear (1 + CL/Cc)/gm2")
for index in range(CC["count"]):
    cmim(f"CC{index + 1}", 400 + 130 * index, 40, "zc", "out", CC,
         f"Cc in {CC['count']} parts below\nthe 5625 um2 MIM limit" if index == 0 else None)
if CFF:
    cmim("CFF", 1250, -220, "out", "fb", CFF, "cancels the fb pole\nof the M2 gate")

# clamp on x
text("Clamp on x", 1500, -760, 0.4)
mos("pmos", "MCB", 1500, -640, "vclamp", "pg", "vdd", "vdd", CLAMP_BIAS,
    "2 uA, a quarter of\nthe core unit")
mos("nmos", "MCR2", 1500, -460, "vclamp", "vclamp", "vreplica", "vss", CLAMP_STACK,
    "4x MCL, so MCL carries\na sixteenth of 2 uA in use")
mos("nmos", "MCR1", 1500, -220, "vreplica", "vreplica", "vss", "vss", STAGE2,
    "copy of M5 at a quarter\nof its current density")
mos("nmos", "MCL", 1800, -460, "vdd", "vclamp", "x", "vss", CLAMP,
    "follower, holds x near\nthe M5 threshold")
text("The first stage pulls x to VSS while the output is below its target, which\n"
     "cuts M5 off. Once the output arrives, x must climb back by a whole VGS\n"
     "and drags the output up through Cc, by up to 0.36 V at power-up.\n"
     "MCL keeps x within about 150 mV of the point where M5 conducts.",
     1500, -60, 0.2)

# feedback divider
text("Feedback divider, 23 identical rppd units", -1000, 220, 0.4)
chain = ["out", "div1", "div2", "fb"] + [f"div{n}" for n in range(3, 22)] + ["vss"]
for index in range(23):
    name = f"RF{index + 1}" if index < 3 else f"RG{index - 2}"
    x = -950 + 130 * (index % 12)
    y = 360 + 220 * (index // 12)
    res(name, x, y, chain[index], chain[index + 1], DIV, "vss")
text("every unit w=1u l=96u, 24.9 kOhm, 2 uA in the string", -1000, 800, 0.25)

# wire loads
text("Wire load estimates", 950, 220, 0.4)
loads = [("out", "100f", "route to pin"), ("fb", "60f", "divider span"),
         ("inp", "50f", "route from trim"), ("pg", "50f", "route from core"),
         ("pc", "50f", "route from core"), ("tail", "20f", "pair sources"),
         ("x", "20f", "to M5 and Cc"), ("mir", "10f", "M3, M4 gates")]
for index, (net, value, why) in enumerate(loads):
    cpara(f"CW{index + 1}", 1000 + 150 * (index % 4), 360 + 220 * (index // 4), net, value, why)

with open(OUT, "w") as handle:
    handle.write("\n".join(lines) + "\n")
