#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# filter_sizing.py  Output noise with an RC low-pass ahead of the buffer
# ----------------------------------------------------------------------------
#
# Reads the model's noise records (make model-noise: build/model/noise/
# CORNER.txt, the core with its trim tree and the buffer, each at the
# output) and prints the output noise from 10 Hz to 100 kHz with a low-pass
# of corner fc between the trim tree and the buffer. The low-pass filters
# the core's part, and its resistor adds 4kTR through the same transfer and
# the buffer's gain; the buffer's own part passes. The resistor is the kit's
# rhigh and the capacitor a MIM, at their nominal sheet resistance and
# area capacitance.

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))
from model.equations import integrate_noise  # noqa: E402

BOLTZMANN = 1.380649e-23
BUFFER_GAIN = 23 / 20
BAND_HZ = (10.0, 100e3)
CORNER_TEMPS = {"typical": 27, "slow_cold": -40, "fast_hot": 125, "fast_cold": -40}
CORNERS_HZ = (30, 50, 100, 200, 300)
CAPACITORS_F = (30e-12, 50e-12, 100e-12, 200e-12)
# rhigh: 1360 Ohm a square (rshspec of the kit's resistors_mod.lib); MIM:
# 1.5 fF/um2 (cap_carea of its cornerCAP.lib)
RHIGH_OHM_SQ = 1360.0
MIM_F_UM2 = 1.5e-15


class SizingError(Exception):
    pass


def read_record(path):
    """frequency, core part and buffer part of a model noise record."""
    if not os.path.isfile(path):
        raise SizingError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().lstrip("#").split()
    if header[:3] != ["frequency_hz", "core_v_rthz", "buffer_v_rthz"]:
        raise SizingError(f"{path}: not a model noise record")
    try:
        data = np.loadtxt(path)
    except ValueError:
        raise SizingError(f"{path}: not a table of numbers")
    if data.ndim != 2 or data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise SizingError(f"{path}: not a table of numbers")
    return data[:, 0], data[:, 1], data[:, 2]


def filtered_uvrms(freqs, core, buffer, corner_hz, capacitor_f, kelvin):
    """Output noise over the band with the low-pass, uVrms."""
    freqs = np.asarray(freqs, dtype=float)
    low, high = BAND_HZ
    inside = (freqs >= low * (1 - 1e-6)) & (freqs <= high * (1 + 1e-6))
    if not np.any(freqs <= low * (1 + 1e-6)) or not np.any(freqs >= high * (1 - 1e-6)):
        raise SizingError("the record does not cover 10 Hz to 100 kHz")
    resistor = 1 / (2 * math.pi * corner_hz * capacitor_f)
    transfer = 1 / (1 + (freqs / corner_hz) ** 2)
    power = (transfer * (np.asarray(core) ** 2 + BUFFER_GAIN ** 2 * 4 * BOLTZMANN * kelvin * resistor)
             + np.asarray(buffer) ** 2)
    try:
        return integrate_noise(freqs[inside], np.sqrt(power[inside])) * 1e6
    except ValueError as error:
        raise SizingError(str(error))


def main(argv):
    if len(argv) != 2:
        print("usage: filter_sizing.py RECORDS_FOLDER", file=sys.stderr)
        return 2
    try:
        records = {corner: read_record(os.path.join(argv[1], f"{corner}.txt")) for corner in CORNER_TEMPS}
        for corner, (freqs, core, buffer) in records.items():
            low, high = BAND_HZ
            inside = (freqs >= low * (1 - 1e-6)) & (freqs <= high * (1 + 1e-6))
            print(f"{corner} unfiltered_uvrms = "
                  f"{integrate_noise(freqs[inside], np.hypot(core, buffer)[inside]) * 1e6:.2f}")
            print(f"{corner} buffer_uvrms = {integrate_noise(freqs[inside], buffer[inside]) * 1e6:.2f}")
        for corner_hz in CORNERS_HZ:
            for capacitor_f in CAPACITORS_F:
                resistor = 1 / (2 * math.pi * corner_hz * capacitor_f)
                figures = [f"fc_hz = {corner_hz}", f"c_pf = {capacitor_f * 1e12:g}",
                           f"r_mohm = {resistor / 1e6:.2f}", f"rhigh_squares = {resistor / RHIGH_OHM_SQ:.0f}",
                           f"mim_um2 = {capacitor_f / MIM_F_UM2:.0f}"]
                for corner, (freqs, core, buffer) in records.items():
                    kelvin = CORNER_TEMPS[corner] + 273.15
                    figures.append(f"{corner}_uvrms = "
                                   f"{filtered_uvrms(freqs, core, buffer, corner_hz, capacitor_f, kelvin):.2f}")
                print(", ".join(figures))
    except SizingError as error:
        print(f"filter_sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
