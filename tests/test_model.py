# ----------------------------------------------------------------------------
# test_model.py  Known answers for the Pawref model
# ----------------------------------------------------------------------------

import os
import shutil
import stat
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, ".."))

from model import bench, blocks, equations, kit, mismatch  # noqa: E402

CASES = os.path.join(HERE, "cases")
IDEAL = os.path.join(CASES, "model_ideal")
TEMPERATURES = np.array(blocks.TEMPERATURES, dtype=float)
BLOCK_TEMPERATURES = np.array(blocks.BLOCK_TEMPERATURES, dtype=float)
PTAT_SLOPE = 8.617333262e-5 * np.log(8)
UNIT_OHM = 4000.0


def thermal(temperatures):
    return 8.617333262e-5 * (np.asarray(temperatures, dtype=float) + 273.15)


def ideal_vref(temperatures, codes):
    """Closed form of the ideal case, see make_cases.py."""
    kelvin = np.asarray(temperatures, dtype=float)[:, None] + 273.15
    return 1.2 + 1.15 * (np.asarray(codes)[None, :] - 7) / 2 * PTAT_SLOPE * kelvin


def ideal_current(temperatures):
    return thermal(temperatures) * np.log(8) / (2 * UNIT_OHM)


def load(folder=IDEAL, search=False):
    structure = kit.cell_structure(os.path.join(folder, "cells.spice"))
    base = ideal_current(BLOCK_TEMPERATURES)
    runs = {"diodes": blocks.read_diodes(os.path.join(folder, "diodes")),
            "units": blocks.read_units(os.path.join(folder, "units")),
            "trim": blocks.read_trim(os.path.join(folder, "trim")),
            "pair": blocks.read_pair(os.path.join(folder, "pair"), base, np.full(13, 1.0), np.full(13, 2.4)),
            "mirror": blocks.read_mirror(os.path.join(folder, "mirror"), base, search),
            "buffer": blocks.read_buffer(os.path.join(folder, "buffer"), base)}
    model = equations.Model(runs, structure, 27, 3.3)
    noise = dict(model.buffer_noise)
    noise["core"] = blocks.read_core_noise(os.path.join(folder, "core_noise"), noise["freqs"])
    model.set_noise(noise)
    return model


def copy_case(tmp_path):
    target = tmp_path / "case"
    shutil.copytree(IDEAL, target)
    return str(target)


def single(model, **changes):
    """A one-row sample with the given draws changed from nominal."""
    sample = model.nominal()
    for name, value in changes.items():
        group, key = name.split("__")
        getattr(sample, group)[key] = np.array(value, dtype=float)
    return sample


def rewrite_column(path, column, change):
    data = np.loadtxt(path)
    data[:, column] = change(data[:, column])
    np.savetxt(path, data)


# ----------------------------------------------------------------------------
# Ideal PTAT and CTAT pair
# ----------------------------------------------------------------------------

def test_ideal_vref_at_every_code():
    model = load()
    vrefs = model.vref(TEMPERATURES)[0]
    assert np.max(np.abs(vrefs - ideal_vref(TEMPERATURES, np.arange(16)))) < 1e-7


def test_ideal_flat_code_and_box():
    model = load()
    code, levels = model.trim()
    assert code[0] == 7
    assert levels[0, 7] == pytest.approx(1.2, abs=1e-7)
    vrefs = model.vref(TEMPERATURES)[0]
    assert equations.box_ppm(TEMPERATURES, vrefs[:, 7]) < 1e-4

    # two codes up the output rises by 1.15 VT ln 8 over 165 C
    slope = 1.15 * PTAT_SLOPE
    high = ideal_vref(TEMPERATURES, [9])[:, 0]
    expected = slope * 165 / ((high.max() + high.min()) / 2 * 165) * 1e6
    assert equations.box_ppm(TEMPERATURES, vrefs[:, 9]) == pytest.approx(expected, rel=1e-5)


def test_ideal_step_and_strings():
    model = load()
    assert model.r_units[0] == pytest.approx(2.0)
    assert model.kr_units[0] == pytest.approx(3 + np.arange(16))
    assert model.divider_gain[0] == pytest.approx(1.15)
    levels = model.vref([27.0])[0, 0]
    assert np.diff(levels) == pytest.approx(np.full(15, 1.15 / 2 * PTAT_SLOPE * 300.15), rel=1e-6)


def test_ideal_noise_sum():
    model = load()
    expected = 1.15 * np.sqrt(100e-9 ** 2 + 10e-9 ** 2 + (1e-9 / 1.15) ** 2) * np.sqrt(1e5 - 10) * 1e6
    assert model.noise_uvrms() == pytest.approx(expected, rel=1e-4)


def test_first_current_is_ptat_over_r():
    model = load()
    assert model.first_current(TEMPERATURES) == pytest.approx(ideal_current(TEMPERATURES), rel=1e-7)


# ----------------------------------------------------------------------------
# Mismatch terms, each with its sign and size
# ----------------------------------------------------------------------------

def test_pair_offset_is_ptat_scaled():
    model = load()
    shifted = model.vref(TEMPERATURES, single(model, vt__pair_1=[1e-3]))[0]
    change = shifted - model.vref(TEMPERATURES)[0]
    # 1 mV more across R, and VBE3 at the larger current
    vbe3 = thermal(TEMPERATURES)[:, None] * np.log(1 + 1e-3 / (thermal(TEMPERATURES)[:, None] * np.log(8)))
    expected = 1.15 * ((3 + np.arange(16))[None, :] / 2 * 1e-3 + vbe3)
    assert change == pytest.approx(expected, rel=1e-5)


def test_q2_area_moves_the_ptat_term():
    model = load()
    shifted = model.vref(TEMPERATURES, single(model, area__q2=[1.1]))[0]
    vt = thermal(TEMPERATURES)[:, None]
    expected = 1.15 * ((3 + np.arange(16))[None, :] / 2 * vt * np.log(1.1) + vt * np.log(np.log(8.8) / np.log(8)))
    assert shifted - model.vref(TEMPERATURES)[0] == pytest.approx(expected, rel=1e-5)


def test_current_lost_before_q1_lowers_the_ptat_term(tmp_path):
    folder = copy_case(tmp_path)
    for celsius in blocks.BLOCK_TEMPERATURES:
        rewrite_column(os.path.join(folder, "pair", f"pair_{celsius}"), 7, lambda column: column * 0.99)
    change = load(folder).vref(TEMPERATURES)[0] - load().vref(TEMPERATURES)[0]
    vt = thermal(TEMPERATURES)[:, None]
    ratio = 1 + np.log(0.99) / np.log(8)
    expected = 1.15 * ((3 + np.arange(16))[None, :] / 2 * vt * np.log(0.99) + vt * np.log(ratio))
    assert change == pytest.approx(expected, rel=1e-4)


def test_pair_difference_between_drain_levels(tmp_path):
    folder = copy_case(tmp_path)
    for celsius in blocks.BLOCK_TEMPERATURES:
        rewrite_column(os.path.join(folder, "pair", f"pair_{celsius}"), 5, lambda column: column + 1.4e-3)
    model = load(folder)
    current = ideal_current([27.0])
    # drain levels 1.0 and 2.4 V, no difference at the first, 1.4 mV at the second
    for pc, expected in ((1.0, 0.0), (1.35, 0.35e-3), (2.05, 1.05e-3), (2.4, 1.4e-3)):
        assert model.pair_difference(np.array([27.0]), current, pc) == pytest.approx(expected, abs=1e-12)


def test_pair_difference_follows_the_current_ratio():
    model = load()
    current = ideal_current([27.0])
    vt = thermal(27.0)
    for ratio in (0.99, 1.0, 1.015):
        assert model.pair_difference(np.array([27.0]), current, 2.0, ratio) == pytest.approx(
            1.4 * vt * np.log(ratio), abs=2e-7)


def test_ratio_curve_is_exact_for_a_quadratic():
    temperatures = [0.0, 25.0, 50.0, 75.0]
    bases = [1e-6] * 4
    curves = [equations.Curve(temperatures, bases, blocks.FACTORS, np.full((4, len(blocks.FACTORS)), 1 + 2 * ratio - 3 * ratio ** 2))
              for ratio in blocks.PAIR_RATIOS]
    curve = equations.RatioCurve(curves)
    for ratio in (0.97, 1.0, 1.01, 1.03):
        assert curve([25.0], [1e-6], ratio) == pytest.approx(1 + 2 * ratio - 3 * ratio ** 2, abs=1e-12)


def test_buffer_offset_and_divider():
    model = load()
    nominal = model.vref(TEMPERATURES)[0]
    offset = model.vref(TEMPERATURES, single(model, vt__input_1=[1e-3]))[0]
    assert offset - nominal == pytest.approx(np.full((12, 16), 1.15e-3), rel=1e-6)

    sample = model.nominal()
    scales = np.ones((1, len(model.structure["divider_units"])))
    top = [number for number, unit in enumerate(model.structure["divider_units"]) if unit[0] in ("out", "div1", "div2")]
    scales[0, top] = 1.02
    sample.scales = {"core": sample.scales["core"], "divider": scales}
    scaled = model.vref(TEMPERATURES, sample)[0]
    assert scaled / nominal == pytest.approx(np.full((12, 16), (1 + 0.15 * 1.02) / 1.15), rel=1e-9)


def test_each_sample_trims_itself():
    model = load()
    step = 1.15 * PTAT_SLOPE * 300.15 / 2
    # a buffer offset of one and a half steps moves the chosen code down by 2
    lower = single(model, vt__input_1=[1.6 * step / 1.15, -1.6 * step / 1.15])
    box, codes, _ = bench.trimmed_box(model, lower)
    assert list(codes) == [5, 9]
    assert box[0] > 0 and box[1] > 0


def test_draws_follow_the_kit_sigmas():
    structure = kit.cell_structure(os.path.join(IDEAL, "cells.spice"))
    sigmas = kit.kit_sigmas(os.path.join(CASES, "model_kit"))
    sample = mismatch.draw(structure, sigmas, 20000)
    assert np.std(sample.area["q1"]) == pytest.approx(0.2, rel=0.03)
    assert np.std(sample.area["q2"]) == pytest.approx(0.2 / np.sqrt(8), rel=0.03)
    assert np.std(sample.vt["pair_1"]) == pytest.approx(0.008 / np.sqrt(240 * 5), rel=0.03)
    assert np.std(sample.beta["mirror_2"]) == pytest.approx(0.003 / np.sqrt(32 * 10), rel=0.03)

    # rppd: the kit centres each count on 1, so units sit one sigma high
    sheet = 0.01 * 2.0 / np.sqrt(6.5 * 4)
    width = 0.02 / np.sqrt(6.5) / 4.006
    length = 0.03 / np.sqrt(4) / 6.5
    units = sample.scales["core"].ravel()
    assert np.mean(units) - 1 == pytest.approx(sheet - width + length, rel=0.05)
    assert np.std(units) == pytest.approx(np.sqrt(sheet ** 2 + width ** 2 + length ** 2), rel=0.03)


def test_draws_repeat_with_the_seed():
    structure = kit.cell_structure(os.path.join(IDEAL, "cells.spice"))
    sigmas = kit.kit_sigmas(os.path.join(CASES, "model_kit"))
    first = mismatch.draw(structure, sigmas, 10)
    second = mismatch.draw(structure, sigmas, 10)
    assert np.array_equal(first.area["q2"], second.area["q2"])
    assert np.array_equal(first.scales["core"], second.scales["core"])


# ----------------------------------------------------------------------------
# Figures that pick a worst or a code
# ----------------------------------------------------------------------------

def test_largest_error_both_signs_and_orders():
    circuit = np.full(12, 1.2)
    for position, error in ((0, 1.5e-3), (11, 1.5e-3), (0, -1.5e-3), (11, -1.5e-3)):
        model_vref = circuit.copy()
        model_vref[position] += error
        model_vref[5] += 0.5e-3
        assert bench.largest_error_mv(model_vref, circuit) == pytest.approx(1.5)


def test_largest_error_needs_matching_temperatures():
    with pytest.raises(ValueError):
        bench.largest_error_mv(np.full(12, 1.2), np.full(11, 1.2))


def test_box_both_orders():
    rising = 1.2 + 1e-5 * (TEMPERATURES + 40)
    expected = (rising.max() - rising.min()) / ((rising.max() + rising.min()) / 2 * 165) * 1e6
    assert equations.box_ppm(TEMPERATURES, rising) == pytest.approx(expected)
    assert equations.box_ppm(TEMPERATURES, rising[::-1]) == pytest.approx(expected)


def test_choose_code_tie_and_order():
    assert equations.choose_code([1.19, 1.21, 1.25]) == 0
    assert equations.choose_code([1.25, 1.21, 1.199]) == 2
    assert list(equations.choose_code([[1.199, 1.21], [1.21, 1.1995]])) == [0, 1]


def test_noise_integral_white_and_flicker():
    freqs = np.logspace(1, 5, 81)
    assert equations.integrate_noise(freqs, np.full(81, 1e-7)) == pytest.approx(1e-7 * np.sqrt(1e5 - 10), rel=1e-9)
    flicker = 1e-7 * np.sqrt(10 / freqs)
    assert equations.integrate_noise(freqs, flicker) == pytest.approx(1e-7 * np.sqrt(10 * np.log(1e4)), rel=1e-9)


def test_noise_integral_refuses_bad_input():
    with pytest.raises(ValueError):
        equations.integrate_noise([10, 100], [1e-7, 0])
    with pytest.raises(ValueError):
        equations.integrate_noise([100, 10], [1e-7, 1e-7])


def test_whole_circuit_figures():
    model = load()
    whole = {"vref": ideal_vref(TEMPERATURES, [7])[:, 0].copy(), "noise_total": 40e-6}
    whole["vref"][3] -= 0.7e-3
    # one Q1 device at the case's 20% would leave the current grid
    sigmas = dict(kit.kit_sigmas(os.path.join(CASES, "model_kit")), hbt=0.02)
    results = bench.figures(model, 7, whole, sigmas, samples=200)
    assert results["vref_error_mv"] == pytest.approx(0.7, abs=1e-4)
    assert 0 < results["tc_mean_ppm"] < results["tc_p95_ppm"] < results["tc_max_ppm"]
    assert 0 < results["tc_sigma_ppm"] < results["tc_max_ppm"]
    assert results["model_code"] == 7
    assert results["noise_uvrms"] == pytest.approx(40.0)
    assert results["model_step_max_mv"] == pytest.approx(1.15 / 2 * PTAT_SLOPE * 300.15 * 1e3, rel=1e-5)
    assert results["tc_p95_ppm"] > 0


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_diode_file_fails(tmp_path):
    folder = copy_case(tmp_path)
    os.remove(os.path.join(folder, "diodes", "diodes_27"))
    with pytest.raises(blocks.SimulationError):
        blocks.read_diodes(os.path.join(folder, "diodes"))


def test_garbled_pair_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = os.path.join(folder, "pair", "pair_5")
    lines = open(path).read().splitlines()
    lines[2] = lines[2].replace(lines[2].split()[3], "nan")
    open(path, "w").write("\n".join(lines) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_pair(os.path.join(folder, "pair"), ideal_current(BLOCK_TEMPERATURES), np.ones(13), np.ones(13))


def test_short_mirror_sweep_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = os.path.join(folder, "mirror", "mirror_125")
    lines = open(path).read().splitlines()
    open(path, "w").write("\n".join(lines[:-1]) + "\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_mirror(os.path.join(folder, "mirror"), ideal_current(BLOCK_TEMPERATURES), False)


def test_dead_mirror_copy_fails(tmp_path):
    folder = copy_case(tmp_path)
    rewrite_column(os.path.join(folder, "mirror", "mirror_-40"), 3, lambda column: column * 0)
    with pytest.raises(blocks.SimulationError):
        blocks.read_mirror(os.path.join(folder, "mirror"), ideal_current(BLOCK_TEMPERATURES), False)


def test_search_state_missing_fails():
    # a corner away from 27 C and 3.3 V needs the mirror at the search as well
    with pytest.raises(blocks.SimulationError):
        load(search=True)


def test_lost_pair_current_fails(tmp_path):
    folder = copy_case(tmp_path)
    rewrite_column(os.path.join(folder, "pair", "pair_27"), 7, lambda column: column * 0.5)
    with pytest.raises(blocks.SimulationError):
        blocks.read_pair(os.path.join(folder, "pair"), ideal_current(BLOCK_TEMPERATURES), np.ones(13), np.ones(13))


def test_trim_without_a_tap_level_fails(tmp_path):
    folder = copy_case(tmp_path)
    path = os.path.join(folder, "trim", "trim.txt")
    text = open(path).read().replace("v(select3) = 1.0258000000e+00", "v(select3) = 1.0276000000e+00")
    open(path, "w").write(text)
    with pytest.raises(blocks.SimulationError):
        blocks.read_trim(os.path.join(folder, "trim"))


def test_negative_noise_fails(tmp_path):
    folder = copy_case(tmp_path)
    freqs = np.logspace(1, 5, 81)
    np.savetxt(os.path.join(folder, "core_noise", "core_noise"), np.column_stack([freqs, np.full(81, -1e-7)]))
    with pytest.raises(blocks.SimulationError):
        blocks.read_core_noise(os.path.join(folder, "core_noise"), freqs)


def test_whole_circuit_needs_12_temperatures(tmp_path):
    folder = str(tmp_path)
    np.savetxt(os.path.join(folder, "temperatures.txt"), np.column_stack([TEMPERATURES[:11], np.full(11, 1.2)]))
    freqs = np.logspace(1, 5, 81)
    np.savetxt(os.path.join(folder, "noise.txt"), np.column_stack([freqs, np.full(81, 1e-7)]))
    open(os.path.join(folder, "noise_total.txt"), "w").write("onoise_total = 3e-05\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_whole([folder])


def write_whole_part(folder, temperatures, noise=True):
    os.makedirs(folder, exist_ok=True)
    temperatures = np.asarray(temperatures, dtype=float)
    np.savetxt(os.path.join(folder, "temperatures.txt"), np.column_stack([temperatures, 1.2 + 1e-5 * temperatures]))
    if noise:
        freqs = np.logspace(1, 5, 81)
        np.savetxt(os.path.join(folder, "noise.txt"), np.column_stack([freqs, np.full(81, 1e-7)]))
        open(os.path.join(folder, "noise_total.txt"), "w").write("onoise_total = 3e-05\n")


def test_whole_circuit_parts_merge(tmp_path):
    # the parts as the bench shares them, read back in temperature order
    folders = [str(tmp_path / f"part_{part}") for part in range(4)]
    for part, folder in enumerate(folders):
        write_whole_part(folder, TEMPERATURES[part::4], noise=part == 0)
    whole = blocks.read_whole(folders)
    assert whole["vref"] == pytest.approx(1.2 + 1e-5 * TEMPERATURES, abs=1e-12)
    assert whole["noise_total"] == pytest.approx(3e-5)


def test_whole_circuit_part_twice_fails(tmp_path):
    folders = [str(tmp_path / "part_0"), str(tmp_path / "part_1")]
    write_whole_part(folders[0], TEMPERATURES)
    write_whole_part(folders[1], TEMPERATURES[:1], noise=False)
    with pytest.raises(blocks.SimulationError):
        blocks.read_whole(folders)


def test_whole_circuit_part_file(tmp_path):
    blocks.write_part(str(tmp_path), [-40, 20, 80], noise=True)
    lines = open(tmp_path / "part.ngs").read().splitlines()
    assert lines[0] == "*ng_script"
    assert "set temperature_list = ( -40 20 80 )" in lines
    assert "set whole_noise" in lines
    blocks.write_part(str(tmp_path), [5], noise=False)
    assert "set whole_noise" not in open(tmp_path / "part.ngs").read()


def test_whole_circuit_in_the_order_of_the_temperatures(tmp_path):
    # written from hot to cold, read back on the rising temperature grid
    folder = str(tmp_path)
    down = TEMPERATURES[::-1]
    np.savetxt(os.path.join(folder, "temperatures.txt"), np.column_stack([down, 1.2 + 1e-5 * down]))
    freqs = np.logspace(1, 5, 81)
    np.savetxt(os.path.join(folder, "noise.txt"), np.column_stack([freqs, np.full(81, 1e-7)]))
    open(os.path.join(folder, "noise_total.txt"), "w").write("onoise_total = 3e-05\n")
    whole = blocks.read_whole([folder])
    assert whole["vref"] == pytest.approx(1.2 + 1e-5 * TEMPERATURES, abs=1e-12)


def test_cell_devices_keep_their_lines():
    structure = kit.cell_structure(os.path.join(IDEAL, "cells.spice"))
    text = structure["devices"]["mirror_cascode_1"]
    assert text.splitlines()[0] == ".subckt cell_mirror_cascode_1 ng pc s1"
    assert "X52 ng pc s1 s1 sg13_hv_pmos w=24u l=3u ng=4" in text
    assert structure["devices"]["bias"].count("rppd") == 2


def test_device_on_another_gate_fails(tmp_path):
    text = open(os.path.join(IDEAL, "cells.spice")).read().replace("X52 ng pc s1 s1", "X52 ng pg s1 s1")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(kit.KitError):
        kit.cell_structure(str(path))


def test_garbled_kit_fails():
    with pytest.raises(kit.KitError):
        kit.kit_sigmas(os.path.join(CASES, "model_kit_garbled"))


def test_netlist_without_q3_fails(tmp_path):
    text = open(os.path.join(IDEAL, "cells.spice")).read().replace("X10 q3 q3", "X10 q3 vss")
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(kit.KitError):
        kit.cell_structure(str(path))


# ----------------------------------------------------------------------------
# Simulator failures
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, output, status):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {status}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc"):
        (osdi / f"{name}.osdi").write_text("")
    return str(tmp_path / "pdk")


@pytest.mark.parametrize("output, status", [
    ("Error: Transient op failed, timestep too small", 0),
    ("doAnalyses: DC:  Timestep too small;  temp = -40", 0),
    ("Warning: source stepping failed", 1),
])
def test_failed_run_fails(tmp_path, monkeypatch, output, status):
    pdk = fake_ngspice(tmp_path, monkeypatch, output, status)
    with pytest.raises(blocks.SimulationError):
        blocks.run_deck(str(tmp_path / "run"), "deck", "* deck\n.end\n", pdk)


def test_clean_run_passes(tmp_path, monkeypatch):
    pdk = fake_ngspice(tmp_path, monkeypatch, "Note: Simulation executed from .control section", 0)
    output = blocks.run_deck(str(tmp_path / "run"), "deck", "* deck\n.end\n", pdk)
    assert "Simulation executed" in output
    assert blocks.CPU_SECONDS["deck"] >= 0


def test_bench_without_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() != 0
    assert capsys.readouterr().out == ""


def test_bench_with_missing_header_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", os.path.join(IDEAL, "cells.spice"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert bench.main() != 0
    assert capsys.readouterr().out == ""
