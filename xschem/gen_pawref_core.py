#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gen_pawref_core.py  writes pawref_core.sch, the core schematic
# ----------------------------------------------------------------------------

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sheet  # noqa: E402

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

PMOS_MIRROR  = dict(w=32e-6,   l=10e-6,   ng=4)
PMOS_CASCODE = dict(w=24e-6,   l=3e-6,    ng=4)
NMOS_PAIR    = dict(w=240e-6,  l=5e-6,    ng=24)
NMOS_CASCODE = dict(w=1920e-6, l=0.45e-6, ng=192)

RES_W        = 4e-6
RES_L        = 6.5e-6
R_SERIES     = 15      # plus one parallel pair, so R is 15.5 units
KR_BOTTOM    = 99     # tap[0] down to Q3
KR_STEPS     = 15      # one unit per tap step
RB_UNITS     = 100
NEUTRAL_SIDE = 26.5e-6

Q1_COUNT     = 18
Q2_COUNT     = 144
Q3_COUNT     = 9


# ----------------------------------------------------------------------------
# Kit junction formulas (sg13g2_moshv_mod.lib, z1 0.34u, z2 0.38u)
# ----------------------------------------------------------------------------

def junctions(w, ng):
    return sheet.junctions(w, ng, sheet.Z1 * 1e-6, sheet.Z2 * 1e-6)


def eng(value):
    for scale, suffix in ((1e-15, "f"), (1e-12, "p")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.4g}{suffix}"
    return f"{value / 1e-6:.4g}u"


# ----------------------------------------------------------------------------
# Schematic primitives
# ----------------------------------------------------------------------------

lines = []


def label(x, y, net, right=True):
    flip = 1 if right else 0
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{len(lines)} "
                 f"sig_type=std_logic lab={net}}}")


def text(x, y, body, size=0.3):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")


def mos(kind, name, x, y, size, drain, gate, source, bulk):
    drain_area, source_area, drain_perimeter, source_perimeter = \
        junctions(size["w"], size["ng"])
    model = f"sg13_hv_{kind}"
    lines.append(
        f"C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} "
        f"l={eng(size['l'])} w={eng(size['w'])} ng={size['ng']} m=1 "
        f"model={model} spiceprefix=X\n"
        f"format=\"@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
        f"ad=@ad as=@as pd=@pd ps=@ps\"\n"
        f"ad={eng(drain_area)} as={eng(source_area)} "
        f"pd={eng(drain_perimeter)} ps={eng(source_perimeter)}}}")
    top, bottom = (drain, source) if kind == "nmos" else (source, drain)
    label(x + 20, y - 30, top)
    label(x + 20, y + 30, bottom)
    label(x + 20, y, bulk)
    label(x - 20, y, gate, right=False)


def npn(name, x, y, node):
    lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} "
                 f"model=npn13G2 spiceprefix=X Nx=1 selft=0\n"
                 f"format=\"@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft\"}}")
    label(x + 20, y - 30, node)
    label(x - 20, y, node, right=False)
    label(x + 20, y + 30, "vss")
    label(x + 20, y, "vss")


def rppd(name, x, y, top, bottom):
    lines.append(f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} "
                 f"w={eng(RES_W)} l={eng(RES_L)} model=rppd body=vss "
                 f"spiceprefix=X b=0 m=1}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def cmim(name, x, y, top, bottom, side):
    lines.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} "
                 f"model=cap_cmim w={eng(side)} l={eng(side)} m=1 "
                 f"spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)


def pin(kind, x, y, net):
    lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{len(lines)} "
                 f"lab={net}}}")
    label(x, y, net, right=(kind == "ipin"))


def string(prefix, nets, x0, y0, per_row, pitch_x=140, pitch_y=160):
    for index in range(len(nets) - 1):
        row, column = divmod(index, per_row)
        rppd(f"{prefix}{index + 1}", x0 + column * pitch_x,
             y0 + row * pitch_y, nets[index], nets[index + 1])


# ----------------------------------------------------------------------------
# Ports, in .subckt order
# ----------------------------------------------------------------------------

text(-800, -1340, "--------------------------------------------------------\n"
     "pawref_core.sch  PTAT core, output branch and kR taps\n"
     "--------------------------------------------------------", 0.4)
text(-800, -1210, "Written by gen_pawref_core.py, edit the script instead.", 0.25)
for row, (kind, net) in enumerate([("iopin", "vdd"), ("iopin", "vss"),
                                   ("iopin", "pg"), ("iopin", "pc"),
                                   ("iopin", "ng"), ("iopin", "ngate"),
                                   ("opin", "tap[15:0]")]):
    pin(kind, -760, -1150 + row * 40, net)

# ----------------------------------------------------------------------------
# PMOS mirrors and cascodes
# ----------------------------------------------------------------------------

y_mirror, y_cascode = -1000, -820
for column, (index, cascode_drain) in enumerate(
        [(1, "ng"), (2, "pg"), (3, "tap[15]")]):
    x = column * 420
    mos("pmos", f"MP{index}", x, y_mirror, PMOS_MIRROR,
        f"s{index}", "pg", "vdd", "vdd")
    mos("pmos", f"MP{index}C", x, y_cascode, PMOS_CASCODE,
        cascode_drain, "pc", f"s{index}", f"s{index}")

text(-20, -1120, "MP1..MP3: 320 um2 for 1/f noise and matching.\n"
     "L and finger width at the kit limit of 10 um")
text(-20, -760, "MPxC: cascode in own n-well, short L for low VSG\n"
     "so the mirror keeps VSD above VDsat at 3.0 V")

# ----------------------------------------------------------------------------
# NMOS pair and cascodes
# ----------------------------------------------------------------------------

y_nmos_cascode, y_pair = -600, -440
mos("nmos", "MN1C", 0, y_nmos_cascode, NMOS_CASCODE, "ng", "ngate", "d1", "vss")
mos("nmos", "MN1", 0, y_pair, NMOS_PAIR, "d1", "ngate", "q1", "vss")
mos("nmos", "MN2C", 420, y_nmos_cascode, NMOS_CASCODE, "pc", "ngate", "d2", "vss")
mos("nmos", "MN2", 420, y_pair, NMOS_PAIR, "d2", "ngate", "r2", "vss")

text(-380, -660, "MNxC: 8x the pair width at minimum L,\n"
     "weak inversion and low VT, so the pair\n"
     "keeps VDS above 0.1 V against body effect")
text(-380, -760, "ngate: every NMOS gate, tied to ng at the top level.\n"
     "The core loop bench breaks the loop between the two")
text(-380, -470, "MN1, MN2: 1200 um2, W/L 48, weak inversion.\n"
     "600 um2 met 1/f but left 69 uVrms at fast_hot")

cmim("CN", 200, -300, "s1", "d2", NEUTRAL_SIDE)
text(-380, -340, "CN: 1.05 pF s1 to d2. pc follows vdd and the\n"
     "Cgd of MN2C pulls supply current into ng, so CN\n"
     "returns the same current to branch 2 (PSRR at 10 kHz)")

# ----------------------------------------------------------------------------
# Rb, R and kR, all one rppd unit
# ----------------------------------------------------------------------------

rb_nets = ["pg"] + [f"b{i}" for i in range(1, RB_UNITS)] + ["pc"]
string("RB", rb_nets, 2000, -1000, per_row=16)
text(1980, -1100, f"RB1..RB{RB_UNITS}: Rb, I Rb = 0.36 V at 27 C. It sets MP VSD "
     "at slow_cold against MP2C VSD at fast_hot, where I Rb is largest")

r_nets = ["r2"] + [f"rs{i}" for i in range(1, R_SERIES)] + ["rp"]
string("R", r_nets, 420, -200, per_row=8)
rppd(f"R{R_SERIES + 1}", 420 + 8 * 140, -40, "rp", "q2")
rppd(f"R{R_SERIES + 2}", 420 + 9 * 140, -40, "rp", "q2")
text(400, -300, f"R1..R{R_SERIES + 2}: R = 15.5 units (6.8 kOhm), "
     "I = NF VT ln8 / R = 8.1 uA at 27 C")

kr_nets = [f"tap[{i}]" for i in range(15, -1, -1)]
kr_nets += [f"k{i}" for i in range(1, KR_BOTTOM)] + ["q3"]
string("RK", kr_nets, 1400, 1000, per_row=16)
text(1380, 900, f"RK1..RK15: one unit per tap step, 3.5 mV at 27 C.  "
     f"RK16..RK{KR_STEPS + KR_BOTTOM}: tap[0] to Q3. "
     "m k = 6.9 is flat with 9 Q3 devices and puts 1.0435 V near tap 7")

# ----------------------------------------------------------------------------
# HBT groups
# ----------------------------------------------------------------------------


def group(prefix, count, node, x0, y0, per_row=9):
    for index in range(count):
        row, column = divmod(index, per_row)
        npn(f"{prefix}_{index + 1}", x0 + column * 160, y0 + row * 140, node)


group("Q1", Q1_COUNT, "q1", -200, 300)
text(-220, 220, "Q1: 18 unit devices, each instance has its own\n"
     "10% IS mismatch draw, so never m > 1. 18 against 144\n"
     "halves the DVBE spread of 9 against 72 in power")
text(-220, 120, "Self-heating is off (selft=0) on every HBT: 0.5 uW per device\n"
     "heats it by about 5 mK, and the kit's thermal node returns NaN\n"
     "and stalls the operating point near zero current.")
group("Q2", Q2_COUNT, "q2", -200, 620)
text(-220, 540, "Q2: 144 unit devices, 8:1 against Q1 for DVBE = NF VT ln8")
group("Q3", Q3_COUNT, "q3", -200, 3000)
text(-220, 2920, "Q3: 9 unit devices at twice the density of Q1")

header = ("v {xschem version=3.4.7 file_version=1.2}\n"
          "G {}\nK {}\nV {}\nS {}\nE {}\n")
path = os.path.join(os.path.dirname(os.path.abspath(__file__)),
                    "pawref_core.sch")
with open(path, "w") as schematic:
    schematic.write(header + "\n".join(lines) + "\n")
