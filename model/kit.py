# ----------------------------------------------------------------------------
# kit.py  Mismatch sigmas and cell structure read from files
# ----------------------------------------------------------------------------

import os
import re

import numpy as np


class KitError(Exception):
    pass


MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# samples a network solve holds in memory at once
CHUNK = 200

# ----------------------------------------------------------------------------
# Mismatch sigmas of the kit
# ----------------------------------------------------------------------------


def read_text(path):
    if not os.path.isfile(path):
        raise KitError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def subckt_block(text, name, path):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise KitError(f"{path}: no subckt {name}")
    return match.group(0)


def number_after(pattern, text, path, what):
    match = re.search(pattern, text, re.I)
    if not match:
        raise KitError(f"{path}: no {what}")
    try:
        return float(match.group(1))
    except ValueError:
        raise KitError(f"{path}: {what} is not a number")


def hbt_sigma(path):
    """Relative sigma of qarea, agauss(1, sigma, 1), of one npn13G2 instance."""
    block = subckt_block(read_text(path), "npn13G2", path)
    match = re.search(r"qarea\s*=\s*'agauss\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*,", block, re.I)
    if not match:
        raise KitError(f"{path}: no agauss qarea in npn13G2")
    if float(match.group(1)) != 1.0:
        raise KitError(f"{path}: qarea is not centred on 1")
    return float(match.group(2))


def mos_sigmas(path):
    """Pelgrom terms of the hv devices, in V um and um (relative), by type."""
    text = read_text(path)
    sigmas = {}
    for kind in ("nmos", "pmos"):
        sigmas[kind] = {
            "delvto": number_after(rf"sg13g2_hv_{kind}_delvto_mm\s*=\s*([-0-9.eE+]+)", text, path,
                                   f"hv {kind} delvto"),
            "factuo": number_after(rf"sg13g2_hv_{kind}_factuo_mm\s*=\s*([-0-9.eE+]+)", text, path,
                                   f"hv {kind} factuo"),
        }
    return sigmas


def rppd_sigmas(path):
    """rppd local terms and the centre of the kit's deviation counts.

    The kit draws each count as gauss(1, 1), so every unit sits one sigma
    high on average. That shift is common to all units and leaves ratios
    alone, but it is kept so that absolute currents match the kit's runs.
    """
    block = subckt_block(read_text(path), "rppd", path)
    terms = {}
    for name in ("rsh", "w", "l"):
        terms[name] = number_after(rf"\+\s*smm_{name}\s*=\s*([-0-9.eE+]+)", block, path, f"rppd smm_{name}")
        match = re.search(rf"nsmm_{name}\s*=\s*'gauss\(\s*([-0-9.eE+]+)\s*,\s*([-0-9.eE+]+)\s*,", block, re.I)
        if not match:
            raise KitError(f"{path}: no gauss nsmm_{name} in rppd")
        centre, spread = float(match.group(1)), float(match.group(2))
        terms[f"{name}_centre"] = centre
        terms[f"{name}_spread"] = centre * spread
    return terms


def kit_sigmas(pdk_root):
    models = os.path.join(pdk_root, MODELS)
    return {
        "hbt": hbt_sigma(os.path.join(models, "sg13g2_hbt_mod_mismatch.lib")),
        "mos": mos_sigmas(os.path.join(models, "sg13g2_moshv_mismatch.lib")),
        "rppd": rppd_sigmas(os.path.join(models, "resistors_mod_mismatch.lib")),
    }


# ----------------------------------------------------------------------------
# Cell structure from the simulated netlist
# ----------------------------------------------------------------------------

def subckt_lines(text, name, path):
    """Device lines of one subcircuit, with continuations joined."""
    block = subckt_block(text, name, path)
    lines = []
    for raw in block.splitlines()[1:-1]:
        line = raw.split(";")[0].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def size_um(value):
    match = re.fullmatch(r"([-0-9.eE+]+)(u?)", value.strip(), re.I)
    if not match:
        raise KitError(f"size {value} is not a number")
    number = float(match.group(1))
    return number if match.group(2) else number * 1e6


def parameters(fields):
    found = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            found[key.lower()] = value
    return found


def rppd_units(lines, raw=None):
    """Each rppd instance as (node, node, w um, l um); raw collects the lines."""
    units = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 5 and fields[0][0] in "xX" and fields[4].lower() == "rppd":
            sizes = parameters(fields[5:])
            if "w" not in sizes or "l" not in sizes:
                raise KitError(f"rppd without w or l: {line}")
            if float(sizes.get("b", "0")) != 0 or float(sizes.get("m", "1")) != 1:
                raise KitError(f"rppd with bends or m: {line}")
            units.append((fields[1].lower(), fields[2].lower(), size_um(sizes["w"]), size_um(sizes["l"])))
            if raw is not None:
                raw.append(line)
    return units


def mos_device(lines, first, second, path):
    """Total width, length and fingers of the MOS between two nets."""
    width, lengths, fingers = 0.0, set(), 0
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or not fields[5].lower().startswith("sg13_hv_"):
            continue
        if {fields[1].lower(), fields[3].lower()} != {first, second}:
            continue
        sizes = parameters(fields[6:])
        copies = int(float(sizes.get("m", "1")))
        width += size_um(sizes["w"]) * copies
        lengths.add(size_um(sizes["l"]))
        fingers += int(float(sizes.get("ng", "1"))) * copies
    if not lengths:
        raise KitError(f"{path}: no MOS between {first} and {second}")
    if len(lengths) != 1:
        raise KitError(f"{path}: MOS between {first} and {second} has several lengths")
    return width, lengths.pop(), fingers


def mos_lines(lines, drain, gate, source, bulk, path):
    """Device lines of the MOS with this channel, gate and bulk, as written."""
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "xX" or not fields[5].lower().startswith("sg13_hv_"):
            continue
        if {fields[1].lower(), fields[3].lower()} != {drain, source}:
            continue
        if fields[2].lower() != gate or fields[4].lower() != bulk:
            raise KitError(f"{path}: MOS between {drain} and {source} has gate {fields[2]} and bulk {fields[4]}")
        found.append(line)
    if not found:
        raise KitError(f"{path}: no MOS between {drain} and {source}")
    return found


def device_subckt(name, ports, lines):
    """A subcircuit of a cell's own device lines, its nets as ports."""
    unique = list(dict.fromkeys(ports))
    return "\n".join([f".subckt {name} {' '.join(unique)}", *lines, f".ends {name}", ""])


def hbt_counts(lines):
    counts = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5].lower() == "npn13g2":
            collector, base = fields[1].lower(), fields[2].lower()
            if collector == base:
                counts[collector] = counts.get(collector, 0) + 1
    return counts


class Network:
    """Resistor network of units, solved for transfer resistances."""

    def __init__(self, units):
        self.units = list(units)

    def component(self, node):
        """Indices of the units connected to node."""
        reached, members, grown = {node}, set(), True
        while grown:
            grown = False
            for number, unit in enumerate(self.units):
                if number not in members and (unit[0] in reached or unit[1] in reached):
                    members.add(number)
                    reached.update(unit[:2])
                    grown = True
        if not members:
            raise KitError(f"resistor network has no node {node}")
        return sorted(members)

    def solve(self, source, ground, scales=None):
        """Node voltages for 1 A into source with ground held at 0.

        scales multiplies each unit's resistance, one row a sample.
        """
        members = self.component(source)
        nodes = sorted({node for number in members for node in self.units[number][:2]})
        if ground not in nodes:
            raise KitError(f"{source} and {ground} are not joined by resistors")
        index = {node: number for number, node in enumerate(nodes)}
        scales = np.ones((1, len(self.units))) if scales is None else np.atleast_2d(scales)
        samples = scales.shape[0]

        keep = [number for number in range(len(nodes)) if number != index[ground]]
        solution = np.zeros((samples, len(keep)))
        for first in range(0, samples, CHUNK):
            rows = slice(first, min(first + CHUNK, samples))
            laplacian = np.zeros((rows.stop - rows.start, len(nodes), len(nodes)))
            for number in members:
                a, b = index[self.units[number][0]], index[self.units[number][1]]
                conductance = 1.0 / scales[rows, number]
                laplacian[:, a, a] += conductance
                laplacian[:, b, b] += conductance
                laplacian[:, a, b] -= conductance
                laplacian[:, b, a] -= conductance
            injection = np.zeros((rows.stop - rows.start, len(keep), 1))
            injection[:, keep.index(index[source]), 0] = 1.0
            solution[rows] = np.linalg.solve(laplacian[:, keep][:, :, keep], injection)[..., 0]
        voltages = {ground: np.zeros(samples)}
        for position, number in enumerate(keep):
            voltages[nodes[number]] = solution[:, position]
        return voltages


def cell_structure(netlist):
    """Device counts and resistor strings of the cells that the model uses."""
    text = read_text(netlist)
    core = subckt_lines(text, "pawref_core", netlist)
    buffer = subckt_lines(text, "pawref_buffer", netlist)

    counts = hbt_counts(core)
    for group in ("q1", "q2", "q3"):
        if counts.get(group, 0) < 1:
            raise KitError(f"{netlist}: no diode-connected npn13G2 on {group}")

    core_units = rppd_units(core)
    if not core_units:
        raise KitError(f"{netlist}: no rppd units in pawref_core")
    sizes = {(unit[2], unit[3]) for unit in core_units}
    if len(sizes) != 1:
        raise KitError(f"{netlist}: core rppd units differ in size {sorted(sizes)}")
    buffer_units = rppd_units(buffer)
    divider_units = [buffer_units[number] for number in Network(buffer_units).component("fb")]
    if len({(unit[2], unit[3]) for unit in divider_units}) != 1:
        raise KitError(f"{netlist}: buffer divider units differ in size")

    # devices whose mismatch the model samples, by the nets of their channel
    mos = {
        "pair_1": mos_device(core, "d1", "q1", netlist),
        "pair_2": mos_device(core, "d2", "r2", netlist),
        "mirror_1": mos_device(core, "s1", "vdd", netlist),
        "mirror_2": mos_device(core, "s2", "vdd", netlist),
        "mirror_3": mos_device(core, "s3", "vdd", netlist),
        "input_1": mos_device(buffer, "x", "tail", netlist),
        "input_2": mos_device(buffer, "mir", "tail", netlist),
        "load_1": mos_device(buffer, "x", "vss", netlist),
        "load_2": mos_device(buffer, "mir", "vss", netlist),
    }
    # the cell's own lines of the devices that the block decks simulate
    channels = {
        "pair_1": ("d1", "ngate", "q1", "vss"), "pair_2": ("d2", "ngate", "r2", "vss"),
        "pair_cascode_1": ("ng", "ngate", "d1", "vss"), "pair_cascode_2": ("pc", "ngate", "d2", "vss"),
        "mirror_1": ("s1", "pg", "vdd", "vdd"), "mirror_2": ("s2", "pg", "vdd", "vdd"),
        "mirror_3": ("s3", "pg", "vdd", "vdd"),
        "mirror_cascode_1": ("ng", "pc", "s1", "s1"), "mirror_cascode_2": ("pg", "pc", "s2", "s2"),
        "mirror_cascode_3": ("tap[15]", "pc", "s3", "s3"),
    }
    devices = {}
    for name, ports in channels.items():
        devices[name] = device_subckt(f"cell_{name}", ports, mos_lines(core, *ports, netlist))
    for name, ports in (("input_1", ("x", "inp", "tail", "tail")), ("load_1", ("x", "mir", "vss", "vss"))):
        devices[name] = device_subckt(f"cell_{name}", ports, mos_lines(buffer, *ports, netlist))

    bias_lines = []
    bias_units = rppd_units(core, bias_lines)
    members = Network(bias_units).component("pg")
    if "pc" not in {node for number in members for node in bias_units[number][:2]}:
        raise KitError(f"{netlist}: no rppd string from pg to pc")
    devices["bias"] = device_subckt("cell_bias", ("pg", "pc", "vss"), [bias_lines[number] for number in members])
    for name, top, bottom, ports in (("r_string", "r2", "q2", ("r2", "q2")),
                                     ("kr_string", "tap[15]", "q3",
                                      tuple(f"tap[{tap}]" for tap in range(15, -1, -1)) + ("q3",))):
        members = Network(bias_units).component(top)
        nodes = {node for number in members for node in bias_units[number][:2]}
        if bottom not in nodes or not set(ports) <= nodes:
            raise KitError(f"{netlist}: no rppd string from {top} to {bottom}")
        devices[name] = device_subckt(f"cell_{name}", ports + ("vss",), [bias_lines[number] for number in members])

    mos["pair"], mos["mirror"] = mos["pair_2"], mos["mirror_2"]
    mos["input"], mos["load"] = mos["input_1"], mos["load_1"]

    return {
        "hbt": {group: counts[group] for group in ("q1", "q2", "q3")},
        "mos": mos,
        "core_units": core_units,
        "devices": devices,
        "core_unit_size": sizes.pop(),
        "divider_units": divider_units,
        "divider_unit_size": (divider_units[0][2], divider_units[0][3]),
    }
