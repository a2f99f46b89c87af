# ----------------------------------------------------------------------------
# blocks.py  Block decks of the model: running and reading them
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import threading

import numpy as np


class SimulationError(Exception):
    pass


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

# The whole circuit is compared at these, as benches/temperature.ngs runs them
TEMPERATURES = [-40, -25, -10, 5, 20, 35, 50, 65, 80, 95, 110, 125]
SEARCH_TEMPERATURE = 27
SEARCH_VDD = 3.3
BLOCK_TEMPERATURES = sorted(TEMPERATURES + [SEARCH_TEMPERATURE])

# grids that the decks sweep
DIODE_LOG_CURRENTS = np.arange(-18.5, -10.9 + 1e-9, 0.1)
FACTORS = np.arange(0.8, 1.2 + 1e-9, 0.05)
BUFFER_INPUTS = (1.02, 1.06)
PAIR_RATIOS = np.array([0.98, 1.0, 1.02])

# MN2C's drain in pair.sp: first either side of pc at every corner, then
# this far either side of the pc that the model predicts
DRAIN_LOW_V = 1.0
DRAIN_HIGH_V = 2.4
DRAIN_SPAN_V = 0.1

# The whole circuit's 12 power-ups run in this many decks at once, each on
# every third temperature, so that the whole circuit of a corner takes
# about as long as the model's block runs beside it.
WHOLE_PARTS = 3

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


# CPU seconds of the ngspice runs so far, by deck name
CPU_SECONDS = {}
_CPU_LOCK = threading.Lock()


def run_deck(folder, name, text, pdk_root):
    """Run one deck text in its own folder; any ngspice error fails the run."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, pdk_root)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _CPU_LOCK:
        CPU_SECONDS[name] = CPU_SECONDS.get(name, 0.0) + usage.ru_utime + usage.ru_stime
    with open(log, errors="replace") as handle:
        output = handle.read()
    if process.returncode != 0:
        raise SimulationError(f"{log}: ngspice exited with {process.returncode}")
    failure = FAILURES.search(output)
    if failure:
        line = output[failure.start():].splitlines()[0]
        raise SimulationError(f"{log}: {line.strip()}")
    return output


def needs_search_state(corner_temp, corner_vdd):
    """Whether the trim search at 27 C and 3.3 V sees another state than the corner."""
    return corner_temp != SEARCH_TEMPERATURE or abs(corner_vdd - SEARCH_VDD) > 1e-6


def table_function(name, temperatures, values):
    """A .func of temper through the given points."""
    points = ", ".join(f"{float(t):g}, {float(v):.10e}" for t, v in zip(temperatures, values))
    return f".func {name}(t) {{pwl(t, {points})}}"


def model_include(parameters=None, functions=None):
    """model.inc: values and tables that the model hands a deck."""
    lines = ["* model.inc  Values that the model predicts for this deck"]
    for name, value in (parameters or {}).items():
        lines.append(f".param {name} = {value:.10g}")
    for name, (temperatures, values) in (functions or {}).items():
        lines.append(table_function(name, temperatures, values))
    return "\n".join(lines) + "\n"


def run_block(folder, deck, corner, parameters=None, functions=None, name=None):
    """Run benches/model/DECK.sp with the corner's models and cells and model.inc."""
    path = os.path.join(DECKS, f"{deck}.sp")
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "corner.inc"), "w") as handle:
        handle.write(f".include {corner.header}\n.include {corner.netlist}\n")
    with open(os.path.join(folder, "model.inc"), "w") as handle:
        handle.write(model_include(parameters, functions))
    with open(path) as handle:
        text = handle.read()
    return run_deck(folder, name or deck, text, corner.pdk_root)


def write_devices(folder, structure, names):
    """devices.inc: the cell's own lines of the named devices, as subcircuits."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "devices.inc"), "w") as handle:
        handle.write("* devices.inc  Devices of the simulated cells\n")
        for name in names:
            handle.write(structure["devices"][name])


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


def read_sweep(path, vectors, scale):
    """A wrdata file that must hold exactly the given sweep."""
    values, columns = read_table(path, vectors)
    if len(values) != len(scale) or not np.allclose(values, scale, rtol=0, atol=1e-6):
        raise SimulationError(f"{path}: not the deck's sweep")
    return columns


def read_per_temperature(folder, stem, vectors, scale, temperatures=BLOCK_TEMPERATURES):
    """Files STEM_T of every temperature, as (vectors, temperatures, points)."""
    columns = [read_sweep(os.path.join(folder, f"{stem}_{celsius}"), vectors, scale)
               for celsius in temperatures]
    return np.stack(columns, axis=1)


def read_density(path, vectors=1, freqs=None):
    scale, columns = read_table(path, vectors)
    if freqs is not None and (len(scale) != len(freqs) or not np.allclose(scale, freqs)):
        raise SimulationError(f"{path}: another frequency grid")
    if np.any(columns <= 0):
        raise SimulationError(f"{path}: density is not positive")
    return scale, columns


# ----------------------------------------------------------------------------
# Block results
# ----------------------------------------------------------------------------

def read_diodes(folder):
    """VBE of one device, (temperatures, log currents)."""
    (vbe,) = read_per_temperature(folder, "diodes", 1, DIODE_LOG_CURRENTS)
    return {"temperatures": np.array(BLOCK_TEMPERATURES, dtype=float),
            "log_currents": DIODE_LOG_CURRENTS.copy(), "vbe": vbe}


def read_units(folder):
    units = {"r": [], "k": []}
    for celsius in BLOCK_TEMPERATURES:
        values = read_values(os.path.join(folder, f"units_{celsius}"), ["r_ohm", "k_ohm"])
        for kind in units:
            ohm = values[f"{kind}_ohm"]
            if ohm <= 0:
                raise SimulationError(f"units_{celsius}: {kind} unit is not positive")
            units[kind].append(ohm)
    return {"temperatures": np.array(BLOCK_TEMPERATURES, dtype=float),
            **{kind: np.array(value) for kind, value in units.items()}}


def read_pair(folder, base_currents, drain_low, drain_high):
    """Gate over MN1's source, the VGS difference at both drain levels, and
    the shares of the forced current that reach Q1 and leave each drain,
    each as (ratios, temperatures, factors)."""
    base_currents = np.asarray(base_currents, dtype=float)
    scale = np.tile(FACTORS, len(PAIR_RATIOS))
    columns = read_per_temperature(folder, "pair", 6, scale)
    gate, low, high, q1_current, low_current, high_current = (
        column.reshape(len(BLOCK_TEMPERATURES), len(PAIR_RATIOS), len(FACTORS)).transpose(1, 0, 2)
        for column in columns)
    forced = base_currents[None, :, None] * FACTORS[None, None, :]
    shares = {"q1_share": q1_current / (forced * PAIR_RATIOS[:, None, None]),
              "drain_low_share": -low_current / forced, "drain_high_share": -high_current / forced}
    for name, share in shares.items():
        if np.any(share < 0.9) or np.any(share > 1.1):
            raise SimulationError(f"{folder}: {name} {share.min():.4f} to {share.max():.4f} lies far from 1")
    return {"temperatures": np.array(BLOCK_TEMPERATURES, dtype=float), "base_currents": base_currents,
            "gate": gate, "diff_low": low, "diff_high": high, **shares,
            "drain_low": np.asarray(drain_low, dtype=float), "drain_high": np.asarray(drain_high, dtype=float)}


def mirror_terms(copy_1, copy_3, vsg, pc_drop, forced):
    if np.any(copy_1 <= 0) or np.any(copy_3 <= 0):
        raise SimulationError("mirror: a copy carries no current")
    return {"ratio_1": copy_1 / forced, "ratio_3": copy_3 / forced, "vsg": vsg, "pc_drop": pc_drop}


def read_mirror(folder, base_currents, search):
    """Copy ratios and the diode's pg and pc below VDD, at the corner and the search.

    The search run takes the corner's current at 27 C, which differs from
    the search's own by the supply's effect alone.
    """
    base_currents = np.asarray(base_currents, dtype=float)
    copy_1, copy_3, vsg, pc_drop = read_per_temperature(folder, "mirror", 4, FACTORS)
    forced = base_currents[:, None] * FACTORS[None, :]
    terms = {"temperatures": np.array(BLOCK_TEMPERATURES, dtype=float), "base_currents": base_currents,
             "corner": mirror_terms(copy_1, copy_3, vsg, pc_drop, forced)}
    if search:
        search_current = float(base_currents[BLOCK_TEMPERATURES.index(SEARCH_TEMPERATURE)])
        values = read_sweep(os.path.join(folder, "mirror_search"), 4, FACTORS)
        values = mirror_terms(*values, search_current * FACTORS)
        terms["search"] = {name: value[None, :] for name, value in values.items()}
        terms["search_current"] = search_current
    return terms


def buffer_terms(low, high):
    gain = (high - low) / (BUFFER_INPUTS[1] - BUFFER_INPUTS[0])
    if np.any(gain <= 0):
        raise SimulationError("buffer: gain is not positive")
    return {"gain": gain, "offset": low / gain - BUFFER_INPUTS[0]}


def read_buffer(folder, base_currents):
    (outputs,) = read_per_temperature(folder, "buffer", 1, BUFFER_INPUTS)
    corner = buffer_terms(outputs[:, 0], outputs[:, 1])
    (search,) = read_sweep(os.path.join(folder, "buffer_search"), 1, BUFFER_INPUTS)
    search = buffer_terms(search[0], search[1])
    input_vsg, load_vgs = read_per_temperature(folder, "devices", 2, FACTORS)
    freqs, (output, referred) = read_density(os.path.join(folder, "buffer_noise"), 2)
    return {"temperatures": np.array(BLOCK_TEMPERATURES, dtype=float),
            "base_currents": np.asarray(base_currents, dtype=float),
            "corner": corner, "search": search, "input": input_vsg, "load": load_vgs,
            "noise": {"freqs": freqs, "buffer": output, "buffer_gain": output / referred}}


def read_strings(folder, current, current_out):
    """R and the 16 taps of kR as the voltage over each string's foot per
    ampere fed in, and the shares of the currents that reach Q2 and Q3."""
    names = ["v(r2,q2)", "i(bhold_r)", "i(bhold_k)"] + [f"v(tap{tap},q3)" for tap in range(16)]
    rows = [read_values(os.path.join(folder, f"strings_{celsius}"), names) for celsius in BLOCK_TEMPERATURES]
    current, current_out = np.asarray(current, dtype=float), np.asarray(current_out, dtype=float)
    strings = {
        "temperatures": np.array(BLOCK_TEMPERATURES, dtype=float),
        "r_ohm": np.array([row["v(r2,q2)"] for row in rows]) / current,
        "q2_share": np.array([row["i(bhold_r)"] for row in rows]) / current,
        "q3_share": np.array([row["i(bhold_k)"] for row in rows]) / current_out,
        "tap_ohm": np.array([[row[f"v(tap{tap},q3)"] for tap in range(16)] for row in rows]) / current_out[:, None],
    }
    for name in ("q2_share", "q3_share"):
        if np.any(strings[name] < 0.9) or np.any(strings[name] > 1.1):
            raise SimulationError(f"{folder}: {name} lies far from 1")
    if np.any(strings["r_ohm"] <= 0) or np.any(np.diff(strings["tap_ohm"], axis=1) <= 0):
        raise SimulationError(f"{folder}: R is not positive or the taps do not rise")
    return strings


def read_trim(folder):
    """Selected tap of each code, by its level, and the switch noise."""
    levels = read_values(os.path.join(folder, "levels.txt"), ["v(level0)", "v(level15)"])
    base = levels["v(level0)"]
    step = (levels["v(level15)"] - base) / 15
    if step <= 0:
        raise SimulationError("levels.txt: tap levels do not rise")
    selected = read_values(os.path.join(folder, "trim.txt"), [f"v(select{code})" for code in range(16)])
    tap_of_code = []
    for code in range(16):
        level = (selected[f"v(select{code})"] - base) / step
        index = int(round(level))
        if abs(level - index) > 0.05 or not 0 <= index <= 15:
            raise SimulationError(f"trim code {code} passes {selected[f'v(select{code})']:.4f} V, no tap level")
        tap_of_code.append(index)

    return {"tap_of_code": np.array(tap_of_code)}


def write_nodesets(folder, required):
    """Every node of a running state as a nodeset for the next deck."""
    values = read_values(os.path.join(folder, "nodes.txt"))
    nodes = {name: value for name, value in values.items()
             if "#" not in name and not name.startswith(("i(", "@")) and np.isfinite(value)}
    for name in required:
        if name not in nodes:
            raise SimulationError(f"{folder}/nodes.txt: no node {name}")
    path = os.path.join(folder, "nodesets.inc")
    with open(path, "w") as handle:
        for name, value in sorted(nodes.items()):
            handle.write(f".nodeset v({name})={value:.10e}\n")
    return path


def read_core_noise(folder, freqs):
    """Core and trim tree noise at the selected tap, on the buffer's grid."""
    _, (density,) = read_density(os.path.join(folder, "core_noise"), freqs=freqs)
    return density


def read_code(folder):
    path = os.path.join(folder, "code.txt")
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: missing")
    text = open(path).read().split()
    try:
        code = float(text[0])
    except (IndexError, ValueError):
        raise SimulationError(f"{path}: no code")
    if code != int(code) or not 0 <= code <= 15:
        raise SimulationError(f"{path}: {text[0]} is not a code")
    return int(code)


def write_part(folder, temperatures, noise):
    """part.ngs: the temperatures of one whole-circuit deck, and its noise."""
    os.makedirs(folder, exist_ok=True)
    lines = ["*ng_script", "* part.ngs  This run's share of the whole circuit's temperatures",
             "set temperature_list = ( " + " ".join(f"{celsius:g}" for celsius in temperatures) + " )"]
    if noise:
        lines.append("set whole_noise")
    with open(os.path.join(folder, "part.ngs"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_whole(folders):
    """The whole circuit at the 12 temperatures, each from its own power-up,
    from the parts' folders; the first also holds the noise."""
    table = {}
    for folder in folders:
        temperatures, (vrefs,) = read_table(os.path.join(folder, "temperatures.txt"), 1)
        for temperature, vref in zip(temperatures, vrefs):
            key = round(float(temperature), 3)
            if key in table:
                raise SimulationError(f"{folder}: a second whole-circuit output at {key:g} C")
            table[key] = vref
    missing = [celsius for celsius in TEMPERATURES if float(celsius) not in table]
    if missing:
        raise SimulationError(f"{folders[0]}: no whole-circuit output at {missing} C")
    freqs, (density,) = read_density(os.path.join(folders[0], "noise.txt"))
    total = read_values(os.path.join(folders[0], "noise_total.txt"), ["onoise_total"])["onoise_total"]
    return {"temperatures": np.array(TEMPERATURES, dtype=float),
            "vref": np.array([table[float(celsius)] for celsius in TEMPERATURES]),
            "noise_freqs": freqs, "noise_density": density, "noise_total": total}
