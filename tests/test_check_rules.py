# ----------------------------------------------------------------------------
# test_check_rules.py  Known answers for the layout rule script
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "check_rules.py")

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)


def write(path, shapes, top="t"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def run(path, *extra):
    result = subprocess.run([sys.executable, SCRIPT, path, *extra],
                            capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


def findings(stdout, rule):
    pattern = rf"^{re.escape(rule)} at \(([-0-9.]+), ([-0-9.]+)\)"
    return [(float(x), float(y)) for x, y in re.findall(pattern, stdout, re.M)]


def worst(stdout, rule):
    match = re.search(rf"^worst {re.escape(rule)} = ([0-9.]+)", stdout, re.M)
    return float(match.group(1)) if match else None


# a little Metal1 so that every case is a real layout
ANCHOR = (METAL1, (-50, -50, -49, -49))


# ----------------------------------------------------------------------------
# N+ reach to a substrate tie
# ----------------------------------------------------------------------------

def test_nplus_beyond_reach(tmp_path):
    # N+ strip from 0 to 30 um, tie just left of it: 20 to 30 um is too far
    gds = write(tmp_path / "a.gds", [ANCHOR,
                                     (ACTIV, (0, 0, 30, 1)),
                                     (ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1))])
    code, out, _ = run(gds)
    assert code == 1
    found = findings(out, "LU.reach")
    assert len(found) == 1
    x, _ = found[0]
    # the far part spans about 19 to 30 um, so its centre lies near 24.5
    assert 23.5 < x < 26.0


def test_nplus_with_ties_both_ends(tmp_path):
    gds = write(tmp_path / "b.gds", [ANCHOR,
                                     (ACTIV, (0, 0, 30, 1)),
                                     (ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1)),
                                     (ACTIV, (31, 0, 32, 1)), (PSD, (31, 0, 32, 1))])
    code, out, _ = run(gds)
    assert code == 0, out
    assert findings(out, "LU.reach") == []


def test_nplus_in_nwell_and_pplus_ignored(tmp_path):
    # no tie at all, but the only N+ sits in an n-well and the rest is P+
    gds = write(tmp_path / "c.gds", [ANCHOR,
                                     (ACTIV, (0, 0, 30, 1)), (NWELL, (-1, -1, 31, 2)),
                                     (ACTIV, (0, 10, 30, 11)), (PSD, (0, 10, 30, 11))])
    code, out, _ = run(gds)
    assert code == 0, out


def test_tie_inside_nwell_does_not_count(tmp_path):
    gds = write(tmp_path / "d.gds", [ANCHOR,
                                     (ACTIV, (0, 0, 30, 1)),
                                     (ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1)),
                                     (NWELL, (-3, -1, -0.5, 2))])
    code, out, _ = run(gds)
    assert code == 1
    assert len(findings(out, "LU.reach")) == 1


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------

def pair(layer, width, gap, run, x0=0.0):
    # a line of the given width, and a narrow neighbour above it
    return [(layer, (x0, 0, x0 + run, width)),
            (layer, (x0, width + gap, x0 + run, width + gap + 0.3))]


def test_metal2_wide_too_close(tmp_path):
    gds = write(tmp_path / "e.gds", [ANCHOR] + pair(METAL2, 0.5, 0.22, 2.0))
    code, out, _ = run(gds)
    assert code == 1
    assert worst(out, "Mx.wide") == pytest.approx(0.22, abs=0.001)


def test_metal2_wide_far_enough(tmp_path):
    gds = write(tmp_path / "f.gds", [ANCHOR] + pair(METAL2, 0.5, 0.25, 2.0))
    code, out, _ = run(gds)
    assert code == 0, out


def test_metal2_narrow_line_at_normal_space(tmp_path):
    # 0.39 um is not wider than 0.39 um, so 0.21 um is enough
    gds = write(tmp_path / "g.gds", [ANCHOR] + pair(METAL2, 0.39, 0.21, 2.0))
    code, out, _ = run(gds)
    assert code == 0, out


def test_short_run_passes(tmp_path):
    gds = write(tmp_path / "h.gds", [ANCHOR] + pair(METAL2, 0.5, 0.22, 0.8))
    code, out, _ = run(gds)
    assert code == 0, out


def test_metal1_threshold(tmp_path):
    close = write(tmp_path / "i.gds", [ANCHOR] + pair(METAL1, 0.4, 0.2, 2.0, x0=10))
    code, out, _ = run(close)
    assert code == 1
    assert worst(out, "M1.wide") == pytest.approx(0.2, abs=0.001)
    narrow = write(tmp_path / "j.gds", [ANCHOR] + pair(METAL1, 0.3, 0.2, 2.0, x0=10))
    code, out, _ = run(narrow)
    assert code == 0, out


def test_wide10_tier(tmp_path):
    close = write(tmp_path / "k.gds", [ANCHOR,
                                       (METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.5, 12, 24.5))])
    code, out, _ = run(close)
    assert code == 1
    assert worst(out, "Mn.wide10") == pytest.approx(0.5, abs=0.001)
    apart = write(tmp_path / "l.gds", [ANCHOR,
                                       (METAL3, (0, 0, 12, 12)), (METAL3, (0, 12.65, 12, 24.65))])
    code, out, _ = run(apart)
    assert code == 0, out


@pytest.mark.parametrize("stub, caught", [(0.5, False), (2.0, True)])
def test_only_the_wide_stretch_counts(tmp_path, stub, caught):
    # a 0.16 um line, widened over a stub, 0.2 um from a long neighbour
    shapes = [ANCHOR,
              (METAL1, (0, 0, 5, 0.16)),
              (METAL1, (1, -0.45, 1 + stub, 0.16)),
              (METAL1, (0, 0.36, 5, 0.56))]
    gds = write(tmp_path / "p.gds", shapes)
    code, out, _ = run(gds)
    assert code == (1 if caught else 0), out
    if caught:
        assert worst(out, "M1.wide") == pytest.approx(0.2, abs=0.001)


@pytest.mark.parametrize("first, second", [(0.22, 0.15), (0.15, 0.22)])
def test_worst_space_either_order(tmp_path, first, second):
    shapes = [ANCHOR] + pair(METAL2, 0.5, first, 2.0) + pair(METAL2, 0.5, second, 2.0, x0=20)
    gds = write(tmp_path / "m.gds", shapes)
    code, out, _ = run(gds)
    assert code == 1
    assert len(findings(out, "Mx.wide")) == 2
    assert worst(out, "Mx.wide") == pytest.approx(0.15, abs=0.001)


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    code, _, err = run(str(tmp_path / "none.gds"))
    assert code == 2
    assert "cannot read" in err


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a stream file" * 20)
    code, _, err = run(str(path))
    assert code == 2


def test_wrong_top_cell(tmp_path):
    gds = write(tmp_path / "n.gds", [ANCHOR])
    code, _, err = run(gds, "pawref_core")
    assert code == 2
    assert "no cell" in err


def test_no_metal(tmp_path):
    gds = write(tmp_path / "o.gds", [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1))])
    code, _, err = run(gds)
    assert code == 2
    assert "no Metal1" in err
