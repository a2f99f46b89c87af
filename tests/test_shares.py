# ----------------------------------------------------------------------------
# test_shares.py  Known answers for the noise shares
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "benches", "notes", "shares.py")
CASES = os.path.join(HERE, "cases")


def run(case):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


@pytest.mark.parametrize("case", ["shares_known", "shares_reversed"])
def test_groups_from_leaf_sources(case):
    code, figures = run(case)
    assert code == 0
    assert figures["core_mp2_uvrms"] == pytest.approx(5.0, rel=1e-3)
    assert figures["core_r_uvrms"] == pytest.approx(8 ** 0.5, rel=1e-3)
    assert figures["core_mp2_percent"] == pytest.approx(100 * 25 / 33, rel=1e-3)
    assert figures["summed_uvrms"] == pytest.approx(33 ** 0.5, rel=1e-3)


def test_garbled_fails():
    code, figures = run("shares_garbled")
    assert code != 0 and "core_mp2_uvrms" not in figures


def test_groups_short_of_the_total_fail():
    code, figures = run("shares_short")
    assert code != 0 and "core_mp2_uvrms" not in figures


def test_missing_fails():
    code, figures = run("no_such_case")
    assert code != 0 and not figures
