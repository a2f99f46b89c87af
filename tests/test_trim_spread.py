# ----------------------------------------------------------------------------
# test_trim_spread.py  Known answers for the trim spread over samples
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "notes", "trim_spread.py")

# vref_v, code, code_ideal, vref_untrimmed_v of four samples
SAMPLES = [
    (1.1990, 7, 7.0, 1.190),
    (1.2010, 9, 9.0, 1.210),
    (1.2005, 8, 8.0, 1.200),
    (1.1995, 8, 8.0, 1.200),
]


def write_run(folder, samples, corner="fs_typical"):
    for seed, (vref, code, ideal, untrimmed) in enumerate(samples, start=1):
        run = folder / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"vref_v = {vref}\ncode = {code}\ncode_ideal = {ideal}\n"
                                      f"vref_untrimmed_v = {untrimmed}\n")
    (folder / corner).mkdir()
    return folder


def run(folder, corner="fs_typical", samples=4):
    result = subprocess.run([sys.executable, SCRIPT, str(folder), corner, str(samples)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name.split()[1]] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_both_orders(tmp_path, order):
    code, figures = run(write_run(tmp_path, SAMPLES[::order]))
    assert code == 0
    assert figures["samples"] == 4
    assert figures["vref_min_v"] == pytest.approx(1.1990)
    assert figures["vref_max_v"] == pytest.approx(1.2010)
    assert figures["code_min"] == 7 and figures["code_max"] == 9
    assert figures["code_ideal_mean"] == pytest.approx(8.0)
    assert figures["code_ideal_sigma"] == pytest.approx(math.sqrt(2 / 3), rel=1e-5)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(1e3 * 0.01 * math.sqrt(2 / 3), rel=1e-5)


def test_sample_without_figures_fails(tmp_path):
    folder = write_run(tmp_path, SAMPLES)
    (folder / "fs_typical_sample_3" / "post.log").write_text("vref_v = 1.2\n")
    code, figures = run(folder)
    assert code != 0 and not figures


def test_garbled_figure_fails(tmp_path):
    folder = write_run(tmp_path, SAMPLES)
    (folder / "fs_typical_sample_2" / "post.log").write_text(
        "vref_v = nan\ncode = 8\ncode_ideal = 8\nvref_untrimmed_v = 1.2\n")
    code, figures = run(folder)
    assert code != 0 and not figures


def test_missing_sample_fails(tmp_path):
    code, figures = run(write_run(tmp_path, SAMPLES), samples=5)
    assert code != 0 and not figures


def test_other_corner_is_not_counted(tmp_path):
    code, figures = run(write_run(tmp_path, SAMPLES), corner="typical")
    assert code != 0 and not figures


def test_missing_folder_fails(tmp_path):
    code, figures = run(tmp_path / "none")
    assert code != 0 and not figures
