# ----------------------------------------------------------------------------
# test_filter_sizing.py  Known answers for the low-pass sizing of the notes
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches", "notes"))

import filter_sizing  # noqa: E402

FREQS = np.logspace(1, 5, 81)
KELVIN = 300.0


def band(corner_hz):
    """Integral of 1 / (1 + (f/fc)^2) over 10 Hz to 100 kHz."""
    return corner_hz * (math.atan(1e5 / corner_hz) - math.atan(10 / corner_hz))


def test_flat_core_through_the_low_pass():
    # 1 uV/rtHz of core noise alone, and a capacitor so large that the
    # resistor's noise is negligible
    core = np.full(81, 1e-6)
    lower = filter_sizing.filtered_uvrms(FREQS, core, np.zeros(81), 100, 1.0, KELVIN)
    assert lower == pytest.approx(math.sqrt(band(100)), rel=0.01)
    # a corner twice as high lets about twice the power through
    higher = filter_sizing.filtered_uvrms(FREQS, core, np.zeros(81), 200, 1.0, KELVIN)
    assert higher ** 2 / lower ** 2 == pytest.approx(band(200) / band(100), rel=0.01)


def test_resistor_noise_is_kt_over_c_through_the_gain():
    core = np.full(81, 1e-15)
    got = filter_sizing.filtered_uvrms(FREQS, core, np.zeros(81), 100, 100e-12, KELVIN)
    resistor = 1 / (2 * math.pi * 100 * 100e-12)
    expected = filter_sizing.BUFFER_GAIN * math.sqrt(4 * filter_sizing.BOLTZMANN * KELVIN * resistor * band(100))
    assert got == pytest.approx(expected * 1e6, rel=0.01)


def test_buffer_noise_passes():
    buffer = np.full(81, 1e-7)
    got = filter_sizing.filtered_uvrms(FREQS, np.full(81, 1e-15), buffer, 100, 1.0, KELVIN)
    assert got == pytest.approx(1e-7 * math.sqrt(1e5 - 10) * 1e6, rel=0.01)


def test_short_record_fails():
    with pytest.raises(filter_sizing.SizingError):
        filter_sizing.filtered_uvrms(np.logspace(2, 5, 61), np.full(61, 1e-6), np.zeros(61), 100, 1e-10, KELVIN)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "typical.txt"
    path.write_text("# frequency_hz total_v_rthz\n10 1e-6\n")
    with pytest.raises(filter_sizing.SizingError):
        filter_sizing.read_record(str(path))
    with pytest.raises(filter_sizing.SizingError):
        filter_sizing.read_record(str(tmp_path / "missing.txt"))
