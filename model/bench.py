# ----------------------------------------------------------------------------
# bench.py  Model bench: block runs, whole circuit, figures
# ----------------------------------------------------------------------------

import os
import resource
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from model import blocks, equations, kit, mismatch

sys.path.insert(0, os.path.join(blocks.ROOT, "benches"))
import measure  # noqa: E402

SAMPLES = 1000

# ----------------------------------------------------------------------------
# Corner and runs
# ----------------------------------------------------------------------------


class Corner:
    """What signoff hands a command bench."""

    def __init__(self, environment):
        try:
            self.folder = environment["SIGNOFF_DIR"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.name = environment.get("SIGNOFF_CORNER", "corner")
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise kit.KitError(f"no {missing.args[0]} in the environment")
        except ValueError:
            raise kit.KitError("SIGNOFF_TEMP or SIGNOFF_VDD is not a number")
        if self.temp == int(self.temp):
            self.temp = int(self.temp)
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise kit.KitError(f"{path}: missing")
        self.pdk_root = environment.get("PDK_ROOT", "/opt/pdk")


def block_folder(corner, name):
    return os.path.join(corner.folder, name)


def temperature_tables(**curves):
    """Functions of temper for model.inc, on the block temperatures."""
    temperatures = np.array(blocks.BLOCK_TEMPERATURES, dtype=float)
    return {name: (temperatures, np.broadcast_to(values, temperatures.shape)) for name, values in curves.items()}


def run_pair(corner, structure, model, current, current_1, drain_low, drain_high):
    """Pair on the predicted current, MN1's source at the predicted VBE1."""
    temperatures = np.array(blocks.BLOCK_TEMPERATURES, dtype=float)
    folder = block_folder(corner, "pair")
    blocks.write_devices(folder, structure, ["pair_1", "pair_2", "pair_cascode_1", "pair_cascode_2"])
    functions = temperature_tables(branch_current=current, drain_low=drain_low, drain_high=drain_high,
                                   source_level=model.vbe("q1", temperatures, current_1))
    blocks.run_block(folder, "pair", corner, functions=functions)
    return blocks.read_pair(folder, current, drain_low, drain_high)


def run_mirror(corner, structure, model, pc_current, levels):
    """Mirror with the diode forced and each copy's drain at its predicted level."""
    folder = block_folder(corner, "mirror")
    blocks.write_devices(folder, structure, ["mirror_1", "mirror_2", "mirror_3", "mirror_cascode_1",
                                             "mirror_cascode_2", "mirror_cascode_3", "bias"])
    functions = temperature_tables(branch_current=pc_current,
                                   copy_1_level=levels["ng"], copy_3_level=levels["tap15"])
    search = blocks.needs_search_state(corner.temp, corner.vdd)
    blocks.run_block(folder, "mirror", corner, functions=functions)
    return blocks.read_mirror(folder, pc_current, search)


def run_buffer(corner, structure, model, current, levels):
    """Buffer alone, its bias held at the predicted pg and pc."""
    folder = block_folder(corner, "buffer")
    blocks.write_devices(folder, structure, ["input_1", "load_1"])
    functions = temperature_tables(branch_current=current, bias_pg=levels["pg_drop"],
                                   bias_pc=levels["pc_drop"])
    blocks.run_block(folder, "buffer", corner, functions=functions)
    return blocks.read_buffer(folder, current)


def run_strings(corner, structure, model, levels, current):
    """R and kR strings on the predicted currents, their feet at the predicted VBE."""
    folder = block_folder(corner, "strings")
    blocks.write_devices(folder, structure, ["r_string", "kr_string"])
    functions = temperature_tables(branch_current=current, output_current=levels["current_out"],
                                   q2_level=levels["q2"], q3_level=levels["q3"])
    blocks.run_block(folder, "strings", corner, functions=functions)
    return blocks.read_strings(folder, current, levels["current_out"])


def run_core_noise(corner, code, freqs):
    """Core and trim tree at the model's code, noise at the tree's output."""
    folder = block_folder(corner, "core_noise")
    blocks.run_block(folder, "core_noise", corner, {"code": code})
    return blocks.read_core_noise(folder, freqs)


def build_model(corner):
    structure = kit.cell_structure(corner.netlist)
    temperatures = np.array(blocks.BLOCK_TEMPERATURES, dtype=float)

    # diodes, units and trim tree need no prediction
    blocks.run_block(block_folder(corner, "diodes"), "diodes", corner)
    blocks.run_block(block_folder(corner, "units"), "units", corner, {
        "unit_w": structure["core_unit_size"][0] * 1e-6, "unit_l": structure["core_unit_size"][1] * 1e-6})
    blocks.run_block(block_folder(corner, "trim"), "trim", corner)
    runs = {"diodes": blocks.read_diodes(block_folder(corner, "diodes")),
            "units": blocks.read_units(block_folder(corner, "units")),
            "trim": blocks.read_trim(block_folder(corner, "trim"))}
    model = equations.Model(runs, structure, corner.temp, corner.vdd)

    # The pair and mirror first run on the current of ideal ones, with MN2C's
    # drain either side of every corner's pc, and the strings on the currents
    # that they give. The pair and mirror then run once more on the loop's
    # own solution, so that every held level is the one that the model
    # predicts with all of its terms.
    current = model.first_current(temperatures)
    current_1, pc_current = current, current
    drain_low = np.full(temperatures.shape, blocks.DRAIN_LOW_V)
    drain_high = np.full(temperatures.shape, blocks.DRAIN_HIGH_V)
    for count in range(2):
        model.set_pair(run_pair(corner, structure, model, current, current_1, drain_low, drain_high))
        if count == 0:
            levels = {"ng": model.vbe("q1", temperatures, current) + model.vgs1(temperatures, current),
                      "tap15": model.vbe("q3", temperatures, current)
                      + current * model.kr_units[0, 15] * model.unit["k"](temperatures)}
        model.set_mirror(run_mirror(corner, structure, model, pc_current, levels))
        current = model.solve_current(temperatures, model.nominal(), model.r_units)[0]
        levels = model.predicted_levels(temperatures, current)
        current_1, pc_current = levels["current_1"], levels["pc_current"]
        if count == 0:
            model.set_strings(run_strings(corner, structure, model, levels, current))
            current = model.solve_current(temperatures, model.nominal(), model.r_units)[0]
            levels = model.predicted_levels(temperatures, current)
            current_1, pc_current = levels["current_1"], levels["pc_current"]
        pc = corner.vdd - levels["pc_drop"]
        drain_low, drain_high = pc - blocks.DRAIN_SPAN_V, pc + blocks.DRAIN_SPAN_V

    model.set_buffer(run_buffer(corner, structure, model, current, levels))
    code = int(model.trim()[0][0])
    noise = dict(model.buffer_noise)
    noise["core"] = run_core_noise(corner, code, noise["freqs"])
    model.set_noise(noise)
    return model


def run_whole_part(corner, state_folder, part, code):
    """One deck of the whole circuit: every WHOLE_PARTS-th temperature."""
    folder = os.path.join(state_folder, f"part_{part}")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(state_folder, "nodesets.inc"), folder)
    blocks.write_part(folder, blocks.TEMPERATURES[part::blocks.WHOLE_PARTS], noise=part == 0)
    blocks.run_block(folder, "whole", corner, {"code": code})
    return folder


def run_whole(corner):
    """The whole circuit's own search, then its noise and temperature sweep,
    the power-ups shared among WHOLE_PARTS decks that run at once."""
    folder = block_folder(corner, "whole")
    blocks.run_block(folder, "whole_state", corner)
    code = blocks.read_code(folder)
    blocks.write_nodesets(folder, ["xdut.xblocks.xcore.q1", "xdut.xblocks.pg", "vref"])
    with ThreadPoolExecutor(blocks.WHOLE_PARTS) as pool:
        parts = [pool.submit(run_whole_part, corner, folder, part, code) for part in range(blocks.WHOLE_PARTS)]
        folders = [part.result() for part in parts]
    return code, blocks.read_whole(folders)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def trimmed_box(model, sample):
    """Box coefficient of each sample at its own code from 27 C and 3.3 V."""
    codes, levels = model.trim(sample)
    temperatures = np.array(blocks.TEMPERATURES, dtype=float)
    vrefs = model.vref(temperatures, sample)
    trimmed = vrefs[np.arange(sample.count), :, codes]
    return equations.box_ppm(temperatures, trimmed), codes, levels


def largest_error_mv(model_vref, circuit_vref):
    model_vref, circuit_vref = np.asarray(model_vref), np.asarray(circuit_vref)
    if model_vref.shape != circuit_vref.shape or not model_vref.size:
        raise ValueError("model and circuit hold different temperatures")
    return float(np.max(np.abs(model_vref - circuit_vref))) * 1e3


def figures(model, code, whole, sigmas, samples=SAMPLES):
    temperatures = np.array(blocks.TEMPERATURES, dtype=float)
    nominal = model.vref(temperatures)[0]

    model_code, levels = model.trim()
    corner_levels = model.vref([model.corner_temp])[0, 0]
    step_max = float(np.max(np.abs(np.diff(corner_levels)))) * 1e3

    sample = mismatch.draw(model.structure, sigmas, samples)
    box, _, sample_levels = trimmed_box(model, sample)

    return {
        "vref_error_mv": largest_error_mv(nominal[:, code], whole["vref"]),
        "tc_mean_ppm": float(np.mean(box)),
        "tc_sigma_ppm": float(np.std(box, ddof=1)),
        "tc_p95_ppm": float(np.percentile(box, 95)),
        "tc_max_ppm": float(np.max(box)),
        "model_noise_uvrms": model.noise_uvrms(),
        "noise_uvrms": whole["noise_total"] * 1e6,
        "model_sigma_mv": float(np.std(sample_levels[:, 8], ddof=1)) * 1e3,
        "model_step_max_mv": step_max,
        "code": code,
        "model_code": int(model_code[0]),
        "box_ppm": float(equations.box_ppm(temperatures, whole["vref"])),
        "model_box_ppm": float(equations.box_ppm(temperatures, nominal[:, code])),
        "model_vref_v": float(levels[0, model_code[0]]),
    }


def write_comparison(folder, model, code, whole):
    """Model and transistors at the compared code, with the model's terms."""
    temperatures = np.array(blocks.TEMPERATURES, dtype=float)
    terms = model.terms(temperatures)
    nominal = model.vref(temperatures)[0, :, code]
    names = list(terms)
    columns = [temperatures, whole["vref"], nominal] + [terms[name] for name in names]
    np.savetxt(os.path.join(folder, "comparison.txt"), np.column_stack(columns), fmt="%.9g",
               header="temperature_c circuit_v model_v " + " ".join(names))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    """The whole circuit runs beside the blocks, which it does not need."""
    try:
        corner = Corner(os.environ)
        sigmas = kit.kit_sigmas(corner.pdk_root)
        with ThreadPoolExecutor(1) as pool:
            whole_run = pool.submit(run_whole, corner)
            model = build_model(corner)
            code, whole = whole_run.result()
        results = figures(model, code, whole, sigmas)
        write_comparison(corner.folder, model, code, whole)
    except (blocks.SimulationError, kit.KitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    whole_decks = ("whole_state", "whole")
    results["blocks_cpu_s"] = sum(cpu for name, cpu in blocks.CPU_SECONDS.items() if name not in whole_decks)
    results["whole_cpu_s"] = sum(cpu for name, cpu in blocks.CPU_SECONDS.items() if name in whole_decks)
    results["cpu_s"] = cpu_seconds()
    for name, value in results.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
