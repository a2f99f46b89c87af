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

# nodes above this follow the supply at other corners
SUPPLY_SIDE = 1.75

DECK = f"""* power-up to the running state at typical
.lib {KIT}/models/cornerMOSlv.lib mos_tt
.lib {KIT}/models/cornerMOShv.lib mos_tt
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.lib {KIT}/models/cornerHBT.lib hbt_typ
.lib {KIT}/models/cornerDIO.lib dio_tt
.temp 27
.param vdd={VDD}
""" + "".join(f'.include "{ROOT}/build/xschem/pawref_{cell}.spice"\n'
              for cell in ("core", "startup", "trim", "buffer")) + f"""
.include "{ROOT}/spice/pawref.spice"
.include "{ROOT}/benches/stimulus.inc"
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


def main():
    with tempfile.TemporaryDirectory() as folder:
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(DECK)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        path = os.path.join(folder, "state.txt")
        if run.returncode != 0 or not os.path.isfile(path):
            sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
            return 1
        rows = [line.split() for line in open(path)]
    state = dict(zip(rows[0], map(float, rows[-1])))
    if abs(state["vref"] - 1.2) > 0.05:
        sys.stderr.write(f"power-up ends at {state['vref']} V, not in the running state\n")
        return 1

    items = []
    for name, value in state.items():
        if not wanted(name):
            continue
        if value > SUPPLY_SIDE:
            items.append(f"v({name})={{vdd-{VDD - value:.4f}}}")
        else:
            items.append(f"v({name})={value:.4f}")
    lines = []
    line = ".nodeset"
    for item in items:
        if len(line) + len(item) > 100:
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
                     "* strings, so every DC analysis starts from the state that a typical\n"
                     "* power-up transient reaches at code 8.\n")
        handle.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
