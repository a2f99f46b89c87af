# ----------------------------------------------------------------------------
# blocks.py  Block simulations that give the model its parameters
# ----------------------------------------------------------------------------

import os
import re
import subprocess

import numpy as np


class SimulationError(Exception):
    pass


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The whole circuit is compared at these, as benches/temperature.ngs runs them
TEMPERATURES = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]
SEARCH_TEMPERATURE = 27
SEARCH_VDD = 3.3
DEVICE_TEMPERATURES = sorted(TEMPERATURES + [SEARCH_TEMPERATURE])

# Current grid of the device sweeps, wide enough for every corner and sample
CURRENT_START = 1e-6
CURRENT_STOP = 24e-6
CURRENT_STEP = 0.5e-6

# Buffer inputs either side of the tap range
BUFFER_LOW_V = 1.02
BUFFER_HIGH_V = 1.06

# Tap levels of the trim tree check, near the core's own
TAP_BASE_V = 1.015
TAP_STEP_V = 0.0036

# Largest step of the block deck's DC temperature sweeps
SWEEP_STEP_C = 7.5

NOISE_SWEEP = "dec 20 10 100k"
TAPS = [f"tap[{index}]" for index in range(15, -1, -1)]

# ngspice reports these when an analysis or a measurement failed
FAILURES = re.compile(r"^\s*(Error|doAnalyses:|ERROR)|Timestep too small|singular matrix|"
                      r"could not be simulated|no such vector", re.I | re.M)


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def write_spiceinit(folder, pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        path = os.path.join(osdi, f"{name}.osdi")
        if not os.path.isfile(path):
            raise SimulationError(f"{path}: missing")
        lines.append(f"osdi {path}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run_deck(folder, name, text, pdk_root):
    """Run one deck in its own folder; any ngspice error fails the run."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, pdk_root)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log, errors="replace") as handle:
        output = handle.read()
    if result.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {result.returncode}")
    failure = FAILURES.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0]
        raise SimulationError(f"{log}: {line.strip()}")
    return output


def includes(header, netlist):
    return f".include {header}\n.include {netlist}\n"


# ----------------------------------------------------------------------------
# Reading results
# ----------------------------------------------------------------------------

def read_table(path, vectors):
    """ngspice wrdata file of `vectors` scale/value pairs sharing one scale."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number row")
    if not rows:
        raise SimulationError(f"{path}: empty")
    if {len(row) for row in rows} != {2 * vectors}:
        raise SimulationError(f"{path}: expected {2 * vectors} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: holds nan or inf")
    return data[:, 0], data[:, 1::2].T


def read_values(path, names=None):
    """'name = value' lines of ngspice's print."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    values[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise SimulationError(f"{path}: {match.group(1)} is not a number")
    for name in names or []:
        if name.lower() not in values:
            raise SimulationError(f"{path}: no value of {name}")
        if not np.isfinite(values[name.lower()]):
            raise SimulationError(f"{path}: {name} is nan or inf")
    return values


# ----------------------------------------------------------------------------
# Devices: diode groups, rppd unit, MOS for sensitivities, trim tree
# ----------------------------------------------------------------------------

def mos_line(name, drain, gate, source, bulk, kind, device):
    width, length, fingers = device
    return (f"X{name} {drain} {gate} {source} {bulk} sg13_hv_{kind} "
            f"w={width:g}u l={length:g}u ng={fingers} m=1")


def code_pins(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0))


def devices_deck(header, netlist, structure, corner_temp):
    """Kit devices of the cell's sizes on copies of one swept current."""
    unit_w, unit_l = structure["core_unit_size"]
    sizes = structure["mos"]
    lines = [f"* model devices at {corner_temp} C", includes(header, netlist),
             f".include {ROOT}/benches/stimulus.inc", "",
             "* one swept current, copied into every device",
             "Iref 0 sense dc 8u", "Vsense sense 0 dc 0", ""]

    lines.append("* diode groups as separate instances")
    for group in ("q1", "q2", "q3"):
        lines.append(f"F{group} 0 {group} vsense 1")
        for index in range(structure["hbt"][group]):
            lines.append(f"X{group}_{index + 1} {group} {group} 0 0 npn13G2 Nx=1 selft=0")
    lines += ["", "* rppd unit of the core",
              "Funit 0 unit vsense 1", f"Xunit unit 0 0 rppd w={unit_w:g}u l={unit_l:g}u", ""]

    lines += ["* pair and mirror devices at the branch current, the buffer's input",
              "* and load devices at half of it",
              "Vpair_source pair_source 0 dc 0.6",
              "Fpair 0 pair vsense 1",
              mos_line("pair", "pair", "pair", "pair_source", "0", "nmos", sizes["pair"]),
              "Fmirror mirror 0 vsense 1",
              mos_line("mirror", "mirror", "mirror", "vdd", "vdd", "pmos", sizes["mirror"]),
              "Finput input 0 vsense 0.5",
              mos_line("input", "input", "input", "vdd", "vdd", "pmos", sizes["input"]),
              "Fload 0 load vsense 0.5",
              mos_line("load", "load", "load", "0", "0", "nmos", sizes["load"]), ""]

    probes = ("v(q1) v(q2) v(q3) v(unit) v(pair,pair_source) v(vdd,mirror) v(vdd,input) v(load)")
    temperatures = " ".join(str(value) for value in DEVICE_TEMPERATURES)
    lines += [".control", "set num_threads=1",
              f"foreach celsius {temperatures}",
              "  set temp = $celsius",
              f"  dc iref {CURRENT_START:g} {CURRENT_STOP:g} {CURRENT_STEP:g}",
              f"  wrdata devices_$celsius {probes}",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


def trim_deck(header, netlist, corner_temp):
    """The trim tree at every code, its taps held at known levels."""
    lines = [f"* model trim tree at {corner_temp} C", includes(header, netlist),
             f".include {ROOT}/benches/stimulus.inc", ""]
    for index in range(16):
        lines.append(f"Vlevel{index} level{index} 0 dc {TAP_BASE_V + TAP_STEP_V * index:.6f}")
    levels = " ".join(f"level{index}" for index in range(15, -1, -1))
    for code in range(16):
        lines.append(f"xtree{code} vdd 0 {levels} {code_pins(code)} select{code} pawref_trim")

    selected = " ".join(f"v(select{code})" for code in range(16))
    lines += ["", ".control", "set num_threads=1",
              f"set temp = {corner_temp}",
              "op",
              f"print {selected} > trim.txt", "",
              "* switch noise of the paths at both ends of the taps",
              "alter vlevel0 ac=1",
              "foreach code 0 15",
              f"  noise v(select$code) vlevel0 {NOISE_SWEEP}",
              "  setplot previous",
              "  wrdata switch_$code onoise_spectrum",
              "end",
              ".endc", ".end", ""]
    return "\n".join(lines)


DEVICE_PROBES = ["q1", "q2", "q3", "unit", "pair", "mirror", "input", "load"]


def read_devices(folder):
    curves = {}
    currents = None
    for celsius in DEVICE_TEMPERATURES:
        scale, values = read_table(os.path.join(folder, f"devices_{celsius}"), len(DEVICE_PROBES))
        if currents is None:
            currents = scale
        elif len(scale) != len(currents) or not np.allclose(scale, currents):
            raise SimulationError(f"devices_{celsius}: another current grid")
        for name, value in zip(DEVICE_PROBES, values):
            curves.setdefault(name, []).append(value)
    if currents[0] > CURRENT_START * 1.001 or currents[-1] < CURRENT_STOP * 0.999:
        raise SimulationError("device sweep does not span the current grid")
    curves = {name: np.array(value) for name, value in curves.items()}
    return {
        "temperatures": np.array(DEVICE_TEMPERATURES, dtype=float),
        "currents": currents,
        "vbe": {group: curves[group] for group in ("q1", "q2", "q3")},
        "unit_ohm": curves["unit"] / currents,
        "vgs": {name: curves[name] for name in ("pair", "mirror", "input", "load")},
    }


def read_trim(folder):
    # selected tap of each code, by its level
    selected = read_values(os.path.join(folder, "trim.txt"), [f"v(select{code})" for code in range(16)])
    tap_of_code = []
    for code in range(16):
        level = (selected[f"v(select{code})"] - TAP_BASE_V) / TAP_STEP_V
        index = int(round(level))
        if abs(level - index) > 0.05 or not 0 <= index <= 15:
            raise SimulationError(f"trim code {code} passes {selected[f'v(select{code})']:.4f} V, no tap level")
        tap_of_code.append(index)

    switch = []
    freqs = None
    for code in (0, 15):
        scale, (density,) = read_table(os.path.join(folder, f"switch_{code}"), 1)
        if freqs is None:
            freqs = scale
        elif len(scale) != len(freqs) or not np.allclose(scale, freqs):
            raise SimulationError(f"switch_{code}: another frequency grid")
        if np.any(density <= 0):
            raise SimulationError(f"switch_{code}: density is not positive")
        switch.append(density)

    return {
        "tap_of_code": np.array(tap_of_code),
        "switch_freqs": freqs,
        "switch_ends": np.array(switch),
    }


# ----------------------------------------------------------------------------
# Core and buffer: the core with its start-up, trim tree and buffers
# ----------------------------------------------------------------------------

def blocks_netlist(header, netlist):
    taps = " ".join(TAPS)
    return "\n".join([
        includes(header, netlist),
        f".include {ROOT}/benches/stimulus.inc", "",
        "* core loop closed as at the top level, trim tree at code 8",
        f"xcore vdd 0 pg pc ng ng {taps} pawref_core",
        "xstartup vdd 0 pg pawref_startup",
        f"xtrim vdd 0 {taps} trim3 trim2 trim1 trim0 vtrim pawref_trim",
        "xwire_pg pg 0 cparasitic C=15f",
        "xwire_pc pc 0 cparasitic C=15f",
        "xwire_vtrim vtrim 0 cparasitic C=10f", "",
        "* two buffers on the core's bias, each driven from an ideal input",
        "xbuffer_low vdd 0 pg pc in_low fb_low fb_low out_low pawref_buffer",
        f"Vin_low in_low 0 dc {BUFFER_LOW_V}",
        "Cload_low out_low 0 10p",
        "xbuffer_high vdd 0 pg pc in_high fb_high fb_high out_high pawref_buffer",
        f"Vin_high in_high 0 dc {BUFFER_HIGH_V}",
        "Cload_high out_high 0 10p", ""])


def state_deck(header, netlist, corner_temp, corner_vdd):
    """Power-up to the running state at the corner, as the benches do.

    Where the corner is not at 27 C and 3.3 V, a second power-up gives the
    state that the trim search sees.
    """
    lines = [f"* model blocks state at {corner_temp} C", blocks_netlist(header, netlist),
             ".control", "set num_threads=1",
             "optran 0 0 0 0.1u 50u 0",
             f"set temp = {corner_temp}",
             "op",
             "print all > state.txt"]
    if needs_search_state(corner_temp, corner_vdd):
        lines += [f"set temp = {SEARCH_TEMPERATURE}",
                  f"alter vsupply dc={SEARCH_VDD}",
                  "op",
                  f"print {' '.join(BLOCK_PROBES)} > search.txt"]
    return "\n".join(lines + [".endc", ".end", ""])


def write_nodesets(folder):
    """Every node of the running state as a nodeset for the next deck."""
    values = read_values(os.path.join(folder, "state.txt"))
    nodes = {name: value for name, value in values.items()
             if "#" not in name and not name.startswith(("i(", "@")) and np.isfinite(value)}
    for name in ("xcore.q1", "xcore.r2", "xcore.q2", "ng", "pg"):
        if name not in nodes:
            raise SimulationError(f"state.txt: no node {name}")
    path = os.path.join(folder, "nodesets.inc")
    with open(path, "w") as handle:
        for name, value in sorted(nodes.items()):
            handle.write(f".nodeset v({name})={value:.10e}\n")
    return path


def sweep_points(start, stop):
    """Temperatures from start to stop in equal steps of at most SWEEP_STEP_C."""
    count = int(np.ceil(abs(stop - start) / SWEEP_STEP_C - 1e-9))
    return count, (stop - start) / count


BLOCK_PROBES = ["v(xcore.q1)", "v(xcore.q2)", "v(xcore.r2)", "v(xcore.q3)", 'v("tap[15]")',
                'v("tap[0]")', "v(out_low)", "v(out_high)"]
BLOCK_NAMES = ["q1", "q2", "r2", "q3", "tap15", "tap0", "out_low", "out_high"]


def sweep_ends(corner_temp):
    return [end for end in (min(TEMPERATURES), max(TEMPERATURES)) if end != corner_temp]


def sweep_commands(corner_temp):
    """DC sweeps from the corner outward in temperature.

    Each sweep starts from the nodesets at the corner and follows the state
    from point to point. Steps above about 10 C make the cold points fall
    back on gmin stepping, which costs more than the extra points, and so
    does a supply sweep inside the temperature sweep.
    """
    probes = " ".join(BLOCK_PROBES)
    commands = []
    for number, end in enumerate(sweep_ends(corner_temp)):
        _, step = sweep_points(corner_temp, end)
        commands += [f"dc temp {corner_temp} {end} {step:.10g}", f"wrdata sweep_{number}.txt {probes}"]
    return commands


def needs_search_state(corner_temp, corner_vdd):
    return corner_temp != SEARCH_TEMPERATURE or abs(corner_vdd - SEARCH_VDD) > 1e-6


def blocks_deck(header, netlist, corner_temp, corner_vdd, nodesets, analysis):
    """One run of the block netlist from the nodesets at the corner.

    ngspice stops with an internal error on a noise analysis that follows
    another analysis in a run with nodesets, so each noise analysis has a
    run of its own and the DC sweeps follow the first.
    """
    if analysis == "core_tap0":
        commands = ["alter vsupply ac=1", f"noise v(tap[0]) vsupply {NOISE_SWEEP}",
                    "setplot previous", "wrdata core_tap0.txt onoise_spectrum", "alter vsupply ac=0",
                    *sweep_commands(corner_temp)]
    elif analysis == "core_tap15":
        commands = ["alter vsupply ac=1", f"noise v(tap[15]) vsupply {NOISE_SWEEP}",
                    "setplot previous", "wrdata core_tap15.txt onoise_spectrum"]
    elif analysis == "buffer":
        commands = ["alter vin_low ac=1", f"noise v(out_low) vin_low {NOISE_SWEEP}",
                    "setplot previous", "wrdata buffer.txt onoise_spectrum inoise_spectrum"]
    else:
        raise ValueError(analysis)
    return "\n".join([
        f"* model blocks at {corner_temp} C, {analysis}", blocks_netlist(header, netlist),
        f".include {nodesets}",
        ".control", "set num_threads=1",
        f"set temp = {corner_temp}",
        *commands,
        ".endc", ".end", ""])


BLOCK_ANALYSES = ["core_tap0", "core_tap15", "buffer"]


def read_blocks(folder, corner_temp, corner_vdd):
    table = {}
    for number, end in enumerate(sweep_ends(corner_temp)):
        scale, values = read_table(os.path.join(folder, f"sweep_{number}.txt"), len(BLOCK_PROBES))
        count, step = sweep_points(corner_temp, end)
        expected = corner_temp + step * np.arange(count + 1)
        if len(scale) != count + 1 or not np.allclose(scale, expected, atol=1e-6):
            raise SimulationError(f"sweep_{number}.txt: not the temperatures from {corner_temp} to {end} C")
        for position, temperature in enumerate(scale):
            table[round(float(temperature), 6)] = values[:, position]
    temperatures = np.array(sorted(table))
    columns = np.array([table[value] for value in temperatures]).T
    states = {"temperatures": temperatures}
    states.update({name: column for name, column in zip(BLOCK_NAMES, columns)})

    search = None
    if needs_search_state(corner_temp, corner_vdd):
        values = read_values(os.path.join(folder, "search.txt"),
                             [probe.replace('"', "") for probe in BLOCK_PROBES])
        search = {"temperatures": np.array([float(SEARCH_TEMPERATURE)])}
        search.update({name: np.array([values[probe.replace('"', "").lower()]])
                       for name, probe in zip(BLOCK_NAMES, BLOCK_PROBES)})

    noise = {}
    freqs = None
    for name in ("core_tap0", "core_tap15"):
        scale, (density,) = read_table(os.path.join(folder, f"{name}.txt"), 1)
        freqs = scale if freqs is None else freqs
        if len(scale) != len(freqs) or not np.allclose(scale, freqs):
            raise SimulationError(f"{name}.txt: another frequency grid")
        if np.any(density <= 0):
            raise SimulationError(f"{name}.txt: density is not positive")
        noise[name] = density
    scale, (output, referred) = read_table(os.path.join(folder, "buffer.txt"), 2)
    if len(scale) != len(freqs) or not np.allclose(scale, freqs):
        raise SimulationError("buffer.txt: another frequency grid")
    if np.any(referred <= 0) or np.any(output <= 0):
        raise SimulationError("buffer.txt: density is not positive")
    noise["buffer"] = output
    noise["buffer_gain"] = output / referred
    noise["freqs"] = freqs
    return {"states": states, "search_state": search, "noise": noise}


# ----------------------------------------------------------------------------
# Whole circuit: trim search, noise and temperature as the benches run them
# ----------------------------------------------------------------------------

def whole_deck(header, netlist):
    return "\n".join([
        "* model whole circuit", includes(header, netlist),
        f".include {ROOT}/spice/pawref.spice",
        f".include {ROOT}/benches/stimulus.inc", "",
        "Xdut vdd 0 vref trim3 trim2 trim1 trim0 pawref",
        "Cload vref 0 10p", "",
        ".control", "set num_threads=1",
        "save v(vref) v(vdd) v(vdd_src)",
        "source benches/search.ngs", "",
        "alter vsupply ac=1",
        f"noise v(vref) vsupply {NOISE_SWEEP}",
        "print onoise_total > noise_total.txt",
        "setplot previous",
        "wrdata noise.txt onoise_spectrum",
        "alter vsupply ac=0", "",
        'set probe = "v(vref)"',
        "set temperature_file = tc.txt",
        "source benches/temperature.ngs",
        ".endc", ".end", ""])


def read_whole(folder):
    temperatures, (vrefs,) = read_table(os.path.join(folder, "tc.txt"), 1)
    if len(temperatures) != len(TEMPERATURES) or not np.allclose(temperatures, TEMPERATURES):
        raise SimulationError("tc.txt: not the 12 temperatures")
    freqs, (density,) = read_table(os.path.join(folder, "noise.txt"), 1)
    total = read_values(os.path.join(folder, "noise_total.txt"), ["onoise_total"])["onoise_total"]
    return {"temperatures": temperatures, "vref": vrefs, "noise_freqs": freqs,
            "noise_density": density, "noise_total": total}
