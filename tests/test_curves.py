# ----------------------------------------------------------------------------
# test_curves.py  Known answers for the datasheet curves
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "doc", "plots"))

import curves  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "doc", "plots", "curves.py")
PNGS = ["vref_temperature.png", "vref_trim.png", "noise_density.png",
        "psrr.png", "loop_gain.png", "power_up.png"]


def draw(case, out):
    return subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, case), str(out)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Conversions
# ----------------------------------------------------------------------------

def test_rejection_in_db():
    assert curves.rejection_curve_db([1e-2, 1e-3]) == pytest.approx([40.0, 60.0])


def test_rejection_needs_a_magnitude():
    with pytest.raises(curves.CurveError):
        curves.rejection_curve_db([1e-2, 0.0])


def test_trim_steps_keep_their_sign():
    codes = np.arange(16)
    middles, rising = curves.trim_steps_mv(codes, 1.17 + 0.004 * codes)
    _, falling = curves.trim_steps_mv(codes, 1.23 - 0.004 * codes)
    assert middles == pytest.approx(np.arange(15) + 0.5)
    assert rising == pytest.approx(np.full(15, 4.0))
    assert falling == pytest.approx(np.full(15, -4.0))


def test_corner_label_from_the_configuration():
    corners = curves.read_corners()
    assert curves.corner_label("slow_cold", corners) == "slow_cold (ss, wcs, -40 C, 3.0 V)"
    assert curves.corner_label("typical", corners, with_temp=False) == "typical (tt, 3.3 V)"
    with pytest.raises(curves.CurveError):
        curves.corner_label("nowhere", corners)


# ----------------------------------------------------------------------------
# Known curves
# ----------------------------------------------------------------------------

def test_known_curves():
    data = curves.collect(os.path.join(CASES, "curves_good"))

    temps, vrefs, box = data["tc"]["slow_cold"]
    assert temps[0] == -40 and temps[-1] == 125
    highest = 1.2 - 1e-3 * (7.5 / 82.5) ** 2
    lowest = 1.2 - 1e-3
    assert box == pytest.approx((highest - lowest) / (0.5 * (highest + lowest) * 165) * 1e6, rel=1e-6)

    codes, search, code, middles, steps = data["trim"]["fast_hot"]
    assert code == 7
    assert search[7] == pytest.approx(1.199)
    assert steps == pytest.approx(np.full(15, 4.0))

    freqs, density = data["noise"]["fast_hot"]
    assert density == pytest.approx(np.full(len(freqs), 100.0))

    freqs, rejection = data["psrr"]["typical"]
    assert rejection[0] == pytest.approx(60.0, abs=1e-3)
    assert np.interp(3.0, np.log10(freqs), rejection) == pytest.approx(63.01, abs=0.05)

    freqs, gain, phase = data["loop"]["typical"]
    assert gain[0] == pytest.approx(60.0, abs=0.01)
    assert phase[0] == pytest.approx(-0.57, abs=0.05)
    assert np.interp(6.0, np.log10(freqs), gain) == pytest.approx(-0.969, abs=0.01)

    fast_times, fast, slow_times, slow = data["ramp"]["typical"]
    assert fast_times[-1] == pytest.approx(110.0)
    assert slow_times[-1] == pytest.approx(1.1)
    assert fast[-1] == pytest.approx(1.2, abs=1e-6)


def test_draws_every_png(tmp_path):
    result = draw("curves_good", tmp_path)
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        path = tmp_path / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 10_000 < path.stat().st_size < 150_000


def test_png_over_the_size_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(curves, "MAX_BYTES", 1000)
    data = curves.collect(os.path.join(CASES, "curves_good"))
    with pytest.raises(curves.CurveError):
        curves.draw_psrr(data["psrr"], curves.read_corners(), str(tmp_path))


# ----------------------------------------------------------------------------
# Bad runs
# ----------------------------------------------------------------------------

def test_missing_corner_fails(tmp_path):
    result = draw("curves_missing", tmp_path)
    assert result.returncode != 0
    assert "ramp/fast_hot" in result.stderr
    assert not list(tmp_path.iterdir())


def test_garbled_file_fails(tmp_path):
    result = draw("curves_garbled", tmp_path)
    assert result.returncode != 0
    assert "psrr.txt" in result.stderr
    assert not list(tmp_path.iterdir())


def test_missing_data_folder_fails(tmp_path):
    result = draw("no_such_case", tmp_path)
    assert result.returncode != 0
