#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# pex_netlist.py  Simulated core netlist from Magic's extraction
# ----------------------------------------------------------------------------

import sys

# kit devices and the number of their terminals
TERMINALS = {"npn13g2": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4, "rppd": 3, "cap_cmim": 2}


class NetlistError(Exception):
    pass


def convert(lines):
    """HBT self-heating off, as in the schematic, and shorted dummies out.

    A device whose every terminal is on one net carries no current to any
    other net, so dropping it changes no node. The kit's HBT model stops
    cold power-ups with 'timestep too small' in such dummies.
    """
    out = []
    devices = dropped = 0
    subckt = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            subckt = True
        if not fields or not fields[0][0] in "Xx":
            out.append(line)
            continue
        model = next((field.lower() for field in fields[1:] if field.lower() in TERMINALS), None)
        if model is None:
            raise NetlistError(f"line {number}: unknown device {fields[0]}")
        nets = fields[1:1 + TERMINALS[model]]
        if len(nets) != TERMINALS[model] or fields[1 + TERMINALS[model]].lower() != model:
            raise NetlistError(f"line {number}: {fields[0]} has not {TERMINALS[model]} terminals")
        devices += 1
        if len(set(nets)) == 1:
            dropped += 1
            continue
        if model == "npn13g2":
            line = line.rstrip("\n") + " selft=0\n"
        out.append(line)
    if not subckt or devices == 0:
        raise NetlistError("no subcircuit with devices")
    return out, devices, dropped


def main(argv):
    if len(argv) != 3:
        print("usage: pex_netlist.py MAGIC.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, devices, dropped = convert(lines)
    except (OSError, NetlistError) as error:
        print(f"pex_netlist: {argv[1]}: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[2]}: Magic's extraction with HBT self-heating off and "
                     f"{dropped} shorted dummies dropped, by make pex\n")
        handle.writelines(out)
    print(f"pex_netlist: {devices} devices, {dropped} shorted dummies dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
