# ----------------------------------------------------------------------------
# bench.py  Model bench: block runs, whole circuit, figures
# ----------------------------------------------------------------------------

import os
import resource
import sys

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


def run_blocks(corner, structure):
    """Device, trim tree and core-and-buffer runs at the corner."""
    folder = lambda name: os.path.join(corner.folder, name)  # noqa: E731
    blocks.run_deck(folder("devices"), "devices",
                    blocks.devices_deck(corner.header, corner.netlist, structure, corner.temp), corner.pdk_root)
    blocks.run_deck(folder("trim"), "trim",
                    blocks.trim_deck(corner.header, corner.netlist, corner.temp), corner.pdk_root)
    blocks.run_deck(folder("blocks"), "state",
                    blocks.state_deck(corner.header, corner.netlist, corner.temp, corner.vdd), corner.pdk_root)
    nodesets = blocks.write_nodesets(folder("blocks"))
    for analysis in blocks.BLOCK_ANALYSES:
        deck = blocks.blocks_deck(corner.header, corner.netlist, corner.temp, corner.vdd, nodesets, analysis)
        blocks.run_deck(folder("blocks"), analysis, deck, corner.pdk_root)
    return (blocks.read_devices(folder("devices")), blocks.read_trim(folder("trim")),
            blocks.read_blocks(folder("blocks"), corner.temp, corner.vdd))


def build_model(corner):
    structure = kit.cell_structure(corner.netlist)
    devices, trim, block_results = run_blocks(corner, structure)
    return equations.Model(devices, trim, block_results, structure, corner.temp, corner.vdd)


def run_whole(corner):
    folder = os.path.join(corner.folder, "whole")
    blocks.run_deck(folder, "whole", blocks.whole_deck(corner.header, corner.netlist), corner.pdk_root)
    try:
        code, _ = measure.search(folder)
    except measure.MeasureError as error:
        raise blocks.SimulationError(f"whole circuit: {error}")
    return code, blocks.read_whole(folder)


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
        "tc_p95_ppm": float(np.percentile(box, 95)),
        "model_noise_uvrms": model.noise_uvrms(int(model_code[0])),
        "noise_uvrms": whole["noise_total"] * 1e6,
        "model_sigma_mv": float(np.std(sample_levels[:, 8], ddof=1)) * 1e3,
        "model_step_max_mv": step_max,
        "code": code,
        "model_code": int(model_code[0]),
        "box_ppm": float(equations.box_ppm(temperatures, whole["vref"])),
        "model_box_ppm": float(equations.box_ppm(temperatures, nominal[:, code])),
        "model_vref_v": float(levels[0, model_code[0]]),
        "q3_check_mv": model.q3_check_v * 1e3,
    }


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        corner = Corner(os.environ)
        sigmas = kit.kit_sigmas(corner.pdk_root)
        start = cpu_seconds()
        model = build_model(corner)
        blocks_cpu = cpu_seconds() - start
        code, whole = run_whole(corner)
        whole_cpu = cpu_seconds() - start - blocks_cpu
        results = figures(model, code, whole, sigmas)
    except (blocks.SimulationError, kit.KitError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    results["blocks_cpu_s"] = blocks_cpu
    results["whole_cpu_s"] = whole_cpu
    results["cpu_s"] = cpu_seconds()
    for name, value in results.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
