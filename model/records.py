# ----------------------------------------------------------------------------
# records.py  Long model records for the design notes
# ----------------------------------------------------------------------------

import os
import sys

import numpy as np

from model import bench, blocks, equations, kit, mismatch

RECORD_SAMPLES = 10000
RECORDS = os.path.join(blocks.ROOT, "build", "model")


def record_path(kind, corner):
    folder = os.path.join(RECORDS, kind)
    os.makedirs(folder, exist_ok=True)
    return os.path.join(folder, f"{corner.name}.txt")


def codes(model, corner):
    """VREF against temperature at every code, and each code's box."""
    temperatures = np.array(blocks.TEMPERATURES, dtype=float)
    vrefs = model.vref(temperatures)[0]
    header = "temperature_c " + " ".join(f"code_{code}" for code in range(16))
    np.savetxt(record_path("codes", corner), np.column_stack([temperatures, vrefs]), header=header, fmt="%.7f")
    boxes = equations.box_ppm(temperatures, vrefs.T)
    figures = {f"box_code_{code}_ppm": float(box) for code, box in enumerate(boxes)}
    figures["flattest_code"] = int(np.argmin(boxes))
    figures["trimmed_code"] = int(model.trim()[0][0])
    return figures


def trim(model, corner, sigmas):
    """Trimmed coefficient and codes over many samples."""
    sample = mismatch.draw(model.structure, sigmas, RECORD_SAMPLES)
    box, chosen, levels = bench.trimmed_box(model, sample)
    trimmed = levels[np.arange(sample.count), chosen]
    np.savetxt(record_path("trim", corner), np.column_stack([chosen, trimmed, levels[:, 8], box]),
               header="code vref_27c_v vref_code_8_v box_ppm", fmt="%.7g")
    figures = {f"box_p{level}_ppm": float(np.percentile(box, level)) for level in (50, 90, 95, 99)}
    figures["box_max_ppm"] = float(np.max(box))
    figures["code_min"] = int(np.min(chosen))
    figures["code_max"] = int(np.max(chosen))
    figures["saturated_share"] = float(np.mean((chosen == 0) | (chosen == 15)))
    figures["untrimmed_sigma_mv"] = float(np.std(levels[:, 8], ddof=1)) * 1e3
    figures["trimmed_error_max_mv"] = float(np.max(np.abs(trimmed - equations.TARGET_V))) * 1e3
    return figures


def noise(model, corner):
    """Output noise spectrum of each block at the chosen code."""
    code = int(model.trim()[0][0])
    freqs, parts = model.noise_densities()
    total = np.sqrt(sum(part ** 2 for part in parts.values()))
    names = list(parts)
    np.savetxt(record_path("noise", corner), np.column_stack([freqs] + [parts[name] for name in names] + [total]),
               header="frequency_hz " + " ".join(f"{name}_v_rthz" for name in names) + " total_v_rthz", fmt="%.6e")
    figures = {f"{name}_uvrms": equations.integrate_noise(freqs, parts[name]) * 1e6 for name in names}
    figures["total_uvrms"] = equations.integrate_noise(freqs, total) * 1e6
    figures["total_1k_nv"] = float(np.interp(3.0, np.log10(freqs), total)) * 1e9
    figures["code"] = code
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("codes", "trim", "noise"):
        print("usage: python3 -m model.records {codes,trim,noise}", file=sys.stderr)
        return 2
    try:
        corner = bench.Corner(os.environ)
        sigmas = kit.kit_sigmas(corner.pdk_root)
        model = bench.build_model(corner)
        if argv[1] == "codes":
            figures = codes(model, corner)
        elif argv[1] == "trim":
            figures = trim(model, corner, sigmas)
        else:
            figures = noise(model, corner)
    except (blocks.SimulationError, kit.KitError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
