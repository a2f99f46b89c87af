# ----------------------------------------------------------------------------
# test_margins.py  Known answers for the layout rule margins
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "margins.py")
CASES = os.path.join(HERE, "cases", "margins")


def write_gds(name, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, datatype, x1, y1, x2, y2 in shapes:
        index = layout.layer(layer, datatype)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, name)
    layout.write(path)
    return path


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    figures, notes = {}, []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            notes.append(line)
    return result.returncode, figures, notes


ACTIV, NWELL, PSD = (1, 0), (31, 0), (14, 0)
METAL1, METAL2 = (8, 0), (10, 0)


def test_latchup_distance():
    path = write_gds("latchup.gds", [
        (*ACTIV, 0, 0, 1, 1), (*PSD, -0.2, -0.2, 1.2, 1.2),
        (*ACTIV, 10, 0, 15, 1),
        # N+ in an n-well is no latch-up path and is ignored
        (*ACTIV, 100, 0, 101, 1), (*NWELL, 99, -1, 102, 2),
    ])
    code, figures, _ = run(path)
    assert code == 0
    assert figures["lu_b_um"] == pytest.approx(14.0, abs=0.02)
    assert figures["lu_b_margin_um"] == pytest.approx(6.0, abs=0.02)


def test_latchup_tie_on_either_side():
    near_left = write_gds("latchup_left.gds", [
        (*ACTIV, 0, 0, 1, 1), (*PSD, 0, 0, 1, 1), (*ACTIV, 3, 0, 8, 1),
        (*ACTIV, 30, 0, 31, 1), (*PSD, 30, 0, 31, 1)])
    near_right = write_gds("latchup_right.gds", [
        (*ACTIV, 0, 0, 1, 1), (*PSD, 0, 0, 1, 1), (*ACTIV, 23, 0, 28, 1),
        (*ACTIV, 30, 0, 31, 1), (*PSD, 30, 0, 31, 1)])
    assert run(near_left)[1]["lu_b_um"] == pytest.approx(7.0, abs=0.02)
    assert run(near_right)[1]["lu_b_um"] == pytest.approx(7.0, abs=0.02)


def test_wide_line_spaces():
    path = write_gds("metal.gds", [
        # Metal1: a 1 um line with a thin neighbour 0.25 um away over 5 um
        (*METAL1, 0, 0, 5, 1), (*METAL1, 0, 1.25, 5, 1.45),
        # two thin lines 0.18 um apart, beside no wide line
        (*METAL1, 20, 0, 25, 0.2), (*METAL1, 20, 0.38, 25, 0.58),
        # Metal2: a 12 um square with a line 0.7 um away over 12 um, and a
        # 0.5 um line 0.3 um from a thin one
        (*METAL2, 0, 0, 12, 12), (*METAL2, 12.7, 0, 13, 12),
        (*METAL2, 40, 0, 45, 0.5), (*METAL2, 40, 0.8, 45, 1.0),
    ])
    code, figures, notes = run(path)
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.25, abs=1e-3)
    assert figures["metal1_wide_margin_um"] == pytest.approx(0.03, abs=1e-3)
    assert figures["metal2_wide_space_um"] == pytest.approx(0.30, abs=1e-3)
    assert figures["metal2_wide_margin_um"] == pytest.approx(0.06, abs=1e-3)
    assert figures["metal2_very_wide_space_um"] == pytest.approx(0.70, abs=1e-3)
    assert figures["metal2_very_wide_margin_um"] == pytest.approx(0.10, abs=1e-3)
    assert "metal3_wide: no such line" in notes


def test_short_run_is_not_judged():
    # the neighbour faces the wide line over 0.8 um only
    path = write_gds("short_run.gds", [(*METAL1, 0, 0, 5, 1), (*METAL1, 2, 1.25, 2.8, 1.45)])
    code, figures, notes = run(path)
    assert code == 0
    assert "metal1_wide_space_um" not in figures
    assert "metal1_wide: no neighbour within 5 um" in notes


def test_missing_gds_fails():
    code, figures, _ = run(os.path.join(CASES, "no_such.gds"))
    assert code != 0 and not figures


def test_garbled_gds_fails():
    os.makedirs(CASES, exist_ok=True)
    path = os.path.join(CASES, "garbled.gds")
    with open(path, "wb") as handle:
        handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    code, figures, _ = run(path)
    assert code != 0 and not figures


def test_neighbour_in_the_same_polygon():
    # a thin finger joined to the wide line at one end, 0.23 um away
    path = write_gds("notch.gds", [
        (*METAL1, 0, 0, 5, 1), (*METAL1, 0, 1.23, 5, 1.43), (*METAL1, 4.8, 0.5, 5, 1.43),
        (*METAL1, 0, 10, 5, 11), (*METAL1, 0, 11.3, 5, 11.5)])
    code, figures, _ = run(path)
    assert code == 0
    assert figures["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-3)
