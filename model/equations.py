# ----------------------------------------------------------------------------
# equations.py  Pawref output against temperature, code and mismatch
# ----------------------------------------------------------------------------
#
#   I R(T)  = VBE1(T, I1) - VBE2(T, I) + eps(T)      I1 = I (1 + d1)
#   Iout    = m(T) I (1 + d3)
#   VCORE   = VBE3(T, Iout) + Iout Rk(code, T)
#   VREF    = G(T) (VCORE + Vos(T))
#
# VBE1, VBE2 and VBE3 are the simulated diode groups, so NF and its drift
# come with them, and VBE1 - VBE2 is taken at the current that the first
# line solves for. eps is the core's systematic error (pair and core mirror),
# m the output mirror's ratio, G and Vos the buffer's gain and offset, all
# from the core and buffer simulation.

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from model import blocks, kit, mismatch

TARGET_V = 1.200

# ----------------------------------------------------------------------------
# Figures shared with the benches
# ----------------------------------------------------------------------------


def box_ppm(temperatures, vrefs):
    """Box coefficient over the last axis, as benches/measure.py takes it."""
    temperatures = np.asarray(temperatures, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    span = temperatures.max() - temperatures.min()
    if span < 100:
        raise ValueError("temperature range spans under 100 C")
    high, low = vrefs.max(axis=-1), vrefs.min(axis=-1)
    return (high - low) / (0.5 * (high + low) * span) * 1e6


def choose_code(vrefs, target=TARGET_V):
    """Code nearest the target over the last axis, the lower code on a tie."""
    return np.argmin(np.abs(np.asarray(vrefs) - target), axis=-1)


def integrate_noise(freqs, density):
    """RMS of a density (V/rtHz) over its sweep, power-law between points.

    ngspice integrates each source this way, so a total of one density
    agrees with its onoise_total.
    """
    freqs = np.asarray(freqs, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if len(freqs) < 2 or np.any(np.diff(freqs) <= 0):
        raise ValueError("noise sweep must rise in frequency")
    if np.any(power <= 0) or not np.all(np.isfinite(power)):
        raise ValueError("noise density must be positive and finite")
    total = 0.0
    for low, high, first, second in zip(freqs[:-1], freqs[1:], power[:-1], power[1:]):
        exponent = np.log(second / first) / np.log(high / low)
        if abs(exponent + 1) < 1e-10:
            total += first * low * np.log(high / low)
        else:
            total += (second * high - first * low) / (exponent + 1)
    return float(np.sqrt(total))


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

class Model:
    """Pawref at one corner, built from its block simulations."""

    def __init__(self, devices, trim, block_runs, structure, corner_temp, corner_vdd):
        self.corner_temp = corner_temp
        self.corner_vdd = corner_vdd
        self.structure = structure
        self.tap_of_code = np.asarray(trim["tap_of_code"])

        # device curves against temperature and ln I
        temperatures = devices["temperatures"]
        log_currents = np.log(devices["currents"])
        self.current_range = (devices["currents"][0], devices["currents"][-1])
        self.curves = {}
        for name, values in list(devices["vbe"].items()) + list(devices["vgs"].items()):
            self.curves[name] = RectBivariateSpline(temperatures, log_currents, values, kx=3, ky=3, s=0)
        self.unit_spline = CubicSpline(temperatures, np.mean(devices["unit_ohm"], axis=1))

        # resistor strings in units
        self.core_network = kit.Network(structure["core_units"])
        self.divider_network = kit.Network(structure["divider_units"])
        self.r_units, self.kr_units, self.divider_gain = self.strings()

        # core and buffer terms against temperature
        states = block_runs["states"]
        terms = self.terms(states["temperatures"], states)
        self.splines = {name: CubicSpline(states["temperatures"], value) for name, value in terms.items()}

        # The trim search sees the core at 27 C and 3.3 V, simulated on its
        # own where the corner is elsewhere.
        self.search_terms = None
        search = block_runs["search_state"]
        if search is not None:
            self.search_terms = self.terms(search["temperatures"], search)

        # Q3 of the core against the device group at the same current
        self.q3_check_v = float(np.max(np.abs(
            self.vbe("q3", states["temperatures"], terms["current_out"]) - states["q3"])))

        self.noise = block_runs["noise"]
        self.switch_freqs = trim["switch_freqs"]
        self.switch_ends = trim["switch_ends"]

    # ------------------------------------------------------------------------
    # Blocks
    # ------------------------------------------------------------------------

    def strings(self, scales=None):
        """R, Rk at each tap and the buffer gain, in units, for unit scales."""
        core = None if scales is None else scales["core"]
        divider = None if scales is None else scales["divider"]
        r_units = self.core_network.solve("r2", "q2", core)["r2"]
        string = self.core_network.solve("tap[15]", "q3", core)
        kr_units = np.stack([string[f"tap[{tap}]"] for tap in range(16)], axis=-1)
        divider_volts = self.divider_network.solve("out", "vss", divider)
        return r_units, kr_units, divider_volts["out"] / divider_volts["fb"]

    def unit_ohm(self, temperatures):
        return self.unit_spline(temperatures)

    def vbe(self, group, temperatures, currents):
        temperatures, currents = np.broadcast_arrays(np.asarray(temperatures, dtype=float),
                                                     np.asarray(currents, dtype=float))
        low, high = self.current_range
        if np.any(currents < low) or np.any(currents > high):
            raise ValueError(f"{group} current {currents.min():.3g} to {currents.max():.3g} A "
                             f"lies outside the simulated {low:.3g} to {high:.3g} A")
        return self.curves[group].ev(temperatures, np.log(currents))

    def slope(self, name, temperatures, currents):
        """dV/dln I of a device curve, which is Id/gm."""
        temperatures, currents = np.broadcast_arrays(np.asarray(temperatures, dtype=float),
                                                     np.asarray(currents, dtype=float))
        return self.curves[name].ev(temperatures, np.log(currents), dy=1)

    def terms(self, temperatures, state):
        """Core error, mirror ratio and buffer gain and offset of a block state."""
        unit = self.unit_ohm(temperatures)
        current = (state["r2"] - state["q2"]) / (self.r_units[0] * unit)
        delta_vbe = self.vbe("q1", temperatures, current) - self.vbe("q2", temperatures, current)
        current_out = (state["tap15"] - state["q3"]) / (self.kr_units[0, 15] * unit)
        gain = (state["out_high"] - state["out_low"]) / (blocks.BUFFER_HIGH_V - blocks.BUFFER_LOW_V)
        return {
            "eps": (state["r2"] - state["q2"]) - delta_vbe,
            "mirror": current_out / current,
            "gain": gain,
            "offset": state["out_low"] / gain - blocks.BUFFER_LOW_V,
            "current": current,
            "current_out": current_out,
        }

    def term(self, name, temperatures, search=False):
        if search and self.search_terms is not None:
            if np.any(np.asarray(temperatures) != blocks.SEARCH_TEMPERATURE):
                raise ValueError("the search state holds 27 C only")
            return np.broadcast_to(self.search_terms[name], np.shape(temperatures))
        return self.splines[name](temperatures)

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def pair_offset(self, temperatures, current, sample):
        """Shift of VGS1 - VGS2 in the equal-VGS pair."""
        vt, beta = sample.vt, sample.beta
        id_over_gm = self.slope("pair", temperatures, current)
        return ((vt["pair_1"] - vt["pair_2"])[:, None]
                - id_over_gm * (beta["pair_1"] - beta["pair_2"])[:, None])

    def mirror_error(self, copy, temperatures, current, sample):
        """Relative error of a PMOS copy against the diode MP2."""
        vt, beta = sample.vt, sample.beta
        gm_over_id = 1 / self.slope("mirror", temperatures, current)
        return (gm_over_id * (vt["mirror_2"] - vt[copy])[:, None]
                + (beta[copy] - beta["mirror_2"])[:, None])

    def buffer_offset(self, temperatures, current, sample):
        """Input offset of the buffer from its pair and its load mirror."""
        vt, beta = sample.vt, sample.beta
        input_id_over_gm = self.slope("input", temperatures, current)
        load_id_over_gm = self.slope("load", temperatures, current)
        return ((vt["input_1"] - vt["input_2"])[:, None]
                + input_id_over_gm / load_id_over_gm * (vt["load_1"] - vt["load_2"])[:, None]
                + input_id_over_gm * (beta["input_1"] - beta["input_2"]
                                      + beta["load_1"] - beta["load_2"])[:, None])

    def solve_current(self, temperatures, sample, r_units, search=False):
        """Branch current from I R = VBE1(I1) - VBE2(I) + eps, by Newton."""
        r_ohm = r_units[:, None] * self.unit_ohm(temperatures)[None, :]
        current = np.broadcast_to(self.term("current", temperatures, search), r_ohm.shape).copy()
        area_q1 = sample.area["q1"][:, None]
        area_q2 = sample.area["q2"][:, None]
        for _ in range(30):
            eps = self.term("eps", temperatures, search) + self.pair_offset(temperatures, current, sample)
            ratio_1 = (1 + self.mirror_error("mirror_1", temperatures, current, sample)) / area_q1
            error = (current * r_ohm - self.vbe("q1", temperatures, current * ratio_1)
                     + self.vbe("q2", temperatures, current / area_q2) - eps)
            derivative = (r_ohm - (self.slope("q1", temperatures, current * ratio_1)
                                   - self.slope("q2", temperatures, current / area_q2)) / current)
            step = error / derivative
            current = current - step
            if np.all(np.abs(step) < 1e-12 * np.abs(current)):
                return current
        raise ValueError("branch current did not converge")

    def vref(self, temperatures, sample=None, search=False):
        """VREF at every code, shape (samples, temperatures, 16)."""
        sample = sample or self.nominal()
        temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
        r_units, kr_units, divider_gain = self.strings(sample.scales)
        current = self.solve_current(temperatures, sample, r_units, search)

        current_out = (self.term("mirror", temperatures, search) * current
                       * (1 + self.mirror_error("mirror_3", temperatures, current, sample)))
        vbe3 = self.vbe("q3", temperatures, current_out / sample.area["q3"][:, None])
        taps = kr_units[:, self.tap_of_code]
        drop = current_out * self.unit_ohm(temperatures)[None, :]
        vcore = vbe3[..., None] + drop[..., None] * taps[:, None, :]

        offset = self.term("offset", temperatures, search) + self.buffer_offset(temperatures, current, sample)
        gain = self.term("gain", temperatures, search) * (divider_gain / self.divider_gain[0])[:, None]
        return gain[..., None] * (vcore + offset[..., None])

    def nominal(self):
        return mismatch.Sample.nominal(self.structure)

    def trim(self, sample=None):
        """Code nearest 1.200 V at 27 C and 3.3 V, and the 16 levels there."""
        levels = self.vref([blocks.SEARCH_TEMPERATURE], sample, search=True)[:, 0, :]
        return choose_code(levels), levels

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------

    def noise_densities(self, code):
        """Output noise of each block at the corner temperature, V/rtHz."""
        noise = self.noise
        freqs = noise["freqs"]
        if len(self.switch_freqs) != len(freqs) or not np.allclose(self.switch_freqs, freqs):
            raise ValueError("switch and block noise sweeps differ")

        # Every noise source moves a tap by a + b x, x the units below it,
        # so the power is quadratic in x and nearly linear over 15 units.
        tap = self.tap_of_code[code]
        share = (self.kr_units[0, tap] - self.kr_units[0, 0]) / (self.kr_units[0, 15] - self.kr_units[0, 0])
        core = np.sqrt((1 - share) * noise["core_tap0"] ** 2 + share * noise["core_tap15"] ** 2)
        switch_share = code / 15
        switch = np.sqrt((1 - switch_share) * self.switch_ends[0] ** 2 + switch_share * self.switch_ends[1] ** 2)

        gain = noise["buffer_gain"]
        return freqs, {"core": gain * core, "switch": gain * switch, "buffer": noise["buffer"]}

    def noise_uvrms(self, code):
        freqs, parts = self.noise_densities(code)
        total = np.sqrt(sum(part ** 2 for part in parts.values()))
        return integrate_noise(freqs, total) * 1e6
