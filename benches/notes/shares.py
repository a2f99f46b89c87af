#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# shares.py  Output noise of each device group from a noise summary
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

LINE = re.compile(r"^onoise_total_(\S.*?) = (\S+)$")
BLOCK = re.compile(r"^[a-z]\.xdut\.xblocks\.x([a-z]+)\.x([^.\s]+)")


class SharesError(Exception):
    pass


def read_sources(path):
    """Integrated output noise (V rms) of every source in an ngspice print."""
    if not os.path.isfile(path):
        raise SharesError(f"{path}: missing")
    sources = {}
    total = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line.startswith("onoise_total"):
                continue
            if line.startswith("onoise_total = "):
                total = float(line.split(" = ")[1])
                continue
            match = LINE.match(line)
            if not match:
                raise SharesError(f"{path}:{number}: not a noise line")
            value = float(match.group(2))
            if not math.isfinite(value) or value < 0:
                raise SharesError(f"{path}:{number}: noise {value}")
            name = match.group(1)
            # a name can repeat for two sources of one device
            while name in sources:
                name += "'"
            sources[name] = value
    if total is None or not sources:
        raise SharesError(f"{path}: no integrated output noise")
    return total, sources


def family(cell, device):
    """Repeated units of one kind (Q1, R, kR, Rb, divider) form one group."""
    if cell in ("trim", "startup"):
        return cell
    if device[0] in "qr":
        return f"{cell}_{re.sub(r'_?[0-9]+$', '', device)}"
    return f"{cell}_{device}"


def shares(sources):
    """Noise power of each group, from the leaf sources of each device.

    A device's own total is left out wherever its sources are listed,
    because it is wrong for the OSDI devices.
    """
    names = set(sources)
    power = {}
    for name, value in sources.items():
        base = name.rstrip("'")
        if any(other != name and other.startswith((base + "_", base + " ")) for other in names):
            continue
        match = BLOCK.match(base)
        group = family(*match.groups()) if match else "bench"
        power[group] = power.get(group, 0.0) + value ** 2
    return power


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        total, sources = read_sources(os.path.join(folder, "devices.txt"))
        power = shares(sources)
    except SharesError as error:
        print(f"shares: {error}", file=sys.stderr)
        return 1
    summed = math.sqrt(sum(power.values()))
    print(f"summed_uvrms = {summed * 1e6:.4g}")
    if abs(summed - total) > 0.02 * total:
        print(f"shares: groups sum to {summed:.4g} V against {total:.4g} V", file=sys.stderr)
        return 1
    for group, value in sorted(power.items(), key=lambda item: -item[1]):
        print(f"{group}_uvrms = {math.sqrt(value) * 1e6:.4g}")
        print(f"{group}_percent = {100 * value / total ** 2:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
