#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_nodeset.py  Writes nodeset.inc from a typical power-up transient
# ----------------------------------------------------------------------------
#
# nodeset.inc beside this script is its output. Rerun it (make nodeset) after
# a change to any cell, because the DC benches converge only from a nodeset
# close to the running state.

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
VDD = 3.3

# The states that the benches seek: each process at the trim search's 27 C
# and 3.3 V, and at its own corner. The deck tells them apart by the corner's
# supply, vdd, and by state_vdd, which the search sets to the corner's.
STATES = {
    "tt_search": ("tt", "typ", 27, 3.3),
    "ss_search": ("ss", "wcs", 27, 3.3),
    "ff_search": ("ff", "bcs", 27, 3.3),
    "ss_corner": ("ss", "wcs", -40, 3.0),
    "ff_corner": ("ff", "bcs", 125, 3.6),
}

# nodes above this follow the supply at other corners
SUPPLY_SIDE = 1.75

DECK = """* power-up to the running state
.lib {kit}/models/cornerMOSlv.lib mos_{mos}
.lib {kit}/models/cornerMOShv.lib mos_{mos}
.lib {kit}/models/cornerRES.lib res_{passive}
.lib {kit}/models/cornerCAP.lib cap_{passive}
.lib {kit}/models/cornerHBT.lib hbt_{passive}
.lib {kit}/models/cornerDIO.lib dio_{mos}
.temp {temp}
.param vdd={vdd}
""" + "".join(f'.include "{{root}}/build/xschem/pawref_{cell}.spice"\n'
              for cell in ("core", "startup", "trim", "buffer")) + """
.include "{root}/spice/pawref.spice"
.include "{root}/benches/stimulus.inc"
Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref
Cload vref 0 10p
.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.2u 150u 148u
wrdata state.txt all
.endc
.end
"""

SPICEINIT = "set ng_nomodcheck\n" + "".join(
    f"osdi {KIT}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"))


def wanted(name):
    if name != "vref" and not name.startswith("xdut."):
        return False
    if "#" in name or name.endswith((".t", ".dt")):
        return False
    if ".xq" in name and name.endswith(".s1"):
        return False
    # the trim tree's nodes follow the code, so they are left to the solver
    return not any(part in name for part in (".xcc", ".xcff", ".xcn", "xdut.fb", ".xtrim."))


def power_up(folder, mos, passive, temp, vdd):
    """Node voltages at the end of a power-up transient."""
    os.makedirs(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(DECK.format(kit=KIT, root=ROOT, mos=mos, passive=passive, temp=temp, vdd=vdd))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)


def read_state(folder, vdd):
    path = os.path.join(folder, "state.txt")
    if not os.path.isfile(path):
        raise RuntimeError(f"{folder}: no state written")
    rows = [line.split() for line in open(path)]
    state = dict(zip(rows[0], map(float, rows[-1])))
    if abs(state["vref"] - 1.2) > 0.05:
        raise RuntimeError(f"{folder}: power-up ends at {state['vref']} V, not running")
    # nodes high up are kept as a drop from the supply
    return {name: (value - vdd if value > SUPPLY_SIDE else value)
            for name, value in state.items() if wanted(name)}


def value(states, name):
    def term(key):
        level = states[key][name]
        return f"state_vdd{level:+.4f}" if level < 0 else f"{level:.4f}"
    return (f"{{vdd<3.15 ? (state_vdd<3.15 ? {term('ss_corner')} : {term('ss_search')}) : "
            f"(vdd>3.45 ? (state_vdd>3.45 ? {term('ff_corner')} : {term('ff_search')}) : "
            f"{term('tt_search')})}}")


def main():
    states = {}
    with tempfile.TemporaryDirectory() as top:
        runs = {key: power_up(os.path.join(top, key), *corner) for key, corner in STATES.items()}
        for key, run in runs.items():
            run.wait()
        try:
            for key, (_, _, _, vdd) in STATES.items():
                states[key] = read_state(os.path.join(top, key), vdd)
        except RuntimeError as error:
            sys.stderr.write(f"{error}\n")
            return 1

    items = [f"v({name})={value(states, name)}" for name in states["tt_search"]]
    lines = []
    line = ".nodeset"
    for item in items:
        if len(line) + len(item) > 200:
            lines.append(line)
            line = "+"
        line += " " + item
    lines.append(line)

    with open(os.path.join(HERE, "nodeset.inc"), "w") as handle:
        handle.write("* " + "-" * 76 + "\n")
        handle.write("* nodeset.inc  Running state for the DC benches, by make_nodeset.py\n")
        handle.write("* " + "-" * 76 + "\n\n")
        handle.write("* The core has a zero-current state besides its running one, and an\n"
                     "* operating point search from a rough guess stalls in the resistor\n"
                     "* strings, so every DC analysis starts from the state that a power-up\n"
                     "* transient of the same process reaches at code 8: at 27 C and 3.3 V\n"
                     "* for the trim search, then at the corner. The process is told from\n"
                     "* the corner's supply (3.0 V slow, 3.6 V fast).\n")
        handle.write("\n* supply of the state sought, set by the trim search\n")
        handle.write(f".param state_vdd={VDD}\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
