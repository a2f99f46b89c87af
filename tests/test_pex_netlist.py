# ----------------------------------------------------------------------------
# test_pex_netlist.py  Known answers for the simulated core netlist
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "pex_netlist.py")
CASES = os.path.join(HERE, "cases")


def run(case, tmp_path):
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case, "magic.spice"),
                             str(out)], capture_output=True, text=True)
    lines = out.read_text().splitlines() if out.exists() else []
    return result.returncode, [line for line in lines if not line.startswith("*")]


def test_dummies_out_and_self_heating_off(tmp_path):
    code, lines = run("pex_known", tmp_path)
    assert code == 0
    assert "X0 q1 q1 vss vss npn13g2 nx=1 selft=0" in lines
    assert not any(line.startswith(("X1 ", "X2 ")) for line in lines)
    assert "X3 q1 vdd vdd vdd sg13_hv_pmos w=8u l=10u" in lines
    assert "X4 q1 vss vss rppd l=6.5u w=4u" in lines
    assert "C0 q1 vss 1.5f" in lines
    assert sum("selft=0" in line for line in lines) == 1


def test_wrong_terminal_count_fails(tmp_path):
    code, lines = run("pex_garbled", tmp_path)
    assert code != 0 and not lines


def test_missing_fails(tmp_path):
    code, lines = run("no_such_case", tmp_path)
    assert code != 0 and not lines
