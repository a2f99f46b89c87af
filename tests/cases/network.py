# ----------------------------------------------------------------------------
# network.py  Small-signal buffer loop for the loop bench's test cases
# ----------------------------------------------------------------------------

import numpy as np

# Two-stage amplifier with a divider, broken between fb and inn as in
# benches/loop.sp: gm1 into x, an inverting gm2 from x onto VREF, Miller
# capacitor across it, gate capacitance on inn.
GM1, R1, C1 = 100e-6, 10e6, 0.2e-12
GM2, RO = 1e-3, 100e3
RF, RG, CG = 75e3, 500e3, 1e-12
MILLER = 5e-12


def responses(freqs, load, miller, vinject=0.0, iinject=0.0, ioutput=0.0):
    """fb, inn, break current and VREF for one injection, load in siemens."""
    result = {key: np.zeros(len(freqs), dtype=complex) for key in ("fb", "inn", "break", "vref")}
    for index, freq in enumerate(freqs):
        s = 2j * np.pi * freq
        y_load = load[index]
        # unknowns: inn, fb, x, vref, break current (inn to fb)
        matrix = np.array([
            [s * CG, 0, 0, 0, 1],
            [0, 1 / RF + 1 / RG, 0, -1 / RF, -1],
            [-GM1, 0, 1 / R1 + s * C1 + s * miller, -s * miller, 0],
            [0, -1 / RF, -s * miller + GM2, 1 / RO + y_load + 1 / RF + s * miller, 0],
            [1, -1, 0, 0, 0],
        ], dtype=complex)
        source = np.array([0, iinject, 0, ioutput, vinject], dtype=complex)
        inn, fb, _, vref, current = np.linalg.solve(matrix, source)
        result["fb"][index], result["inn"][index] = fb, inn
        result["break"][index], result["vref"][index] = current, vref
    return result


def injections(freqs, load, miller):
    """The three injections of benches/loop_break.ngs."""
    return {
        "voltage": responses(freqs, load, miller, vinject=1.0),
        "current": responses(freqs, load, miller, iinject=1.0),
        "output": responses(freqs, load, miller, ioutput=1.0),
    }
