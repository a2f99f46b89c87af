# ----------------------------------------------------------------------------
# test_tc_spread.py  Known answers for the tc spread over mismatch samples
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "notes", "tc_spread.py")
CASES = os.path.join(HERE, "cases")


def run(case, *extra):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case, "tc"), "typical", *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("case, worst", [("spread_rising", 30), ("spread_falling", 1)])
def test_spread_in_both_orders(case, worst):
    code, figures = run(case)
    assert code == 0
    assert figures["samples"] == 30
    assert figures["mean_ppm"] == pytest.approx(12.25, abs=1e-4)
    assert figures["sigma_ppm"] == pytest.approx(0.5 * math.sqrt(77.5), abs=1e-4)
    # rank 0.95 * 29 = 27.55 between 18.5 and 19.0
    assert figures["p95_ppm"] == pytest.approx(18.775, abs=1e-4)
    assert figures["largest_ppm"] == pytest.approx(19.5, abs=1e-4)
    assert figures["largest_seed"] == worst


def test_nominal_run_is_not_a_sample():
    code, figures = run("spread_rising", "31")
    assert code != 0 and not figures


def test_too_few_samples_fail():
    code, figures = run("spread_short")
    assert code != 0 and not figures


@pytest.mark.parametrize("case", ["spread_garbled", "no_such_case"])
def test_missing_figure_fails(case):
    code, figures = run(case)
    assert code != 0 and not figures
