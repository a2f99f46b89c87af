# ----------------------------------------------------------------------------
# equations.py  Pawref loop solved from its block runs
# ----------------------------------------------------------------------------
#
#   I R(T) = VBE1(T, s1 I1) - VBE2(T, s2 I) + D(T, I, I1 / I, pc)
#   Ipc    = p(T, I, pc) I
#   I1     = m1(T, Ipc) Ipc (1 + d1)
#   Iout   = m3(T, Ipc) Ipc (1 + d3)
#   VREF   = G(T) [VBE3(T, s3 Iout) + Iout Rk(code, T) + Vos(T)]
#
# I is the current in R and MN2. VBE of each group is one simulated device
# at the group's current over its count and mean area. The pair difference
# D, the share p that pc gives MN2C, the mirror copies m1 and m3, the shares
# s1 to s3 that reach the diodes, R, Rk, and the buffer's G and Vos come from
# their own block runs. d1 and d3 are the mirror errors that mismatch
# samples add.

import numpy as np
from scipy.interpolate import CubicSpline, RectBivariateSpline

from model import blocks, kit, mismatch

TARGET_V = 1.200
BOLTZMANN_OVER_Q = 8.617333262e-5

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
# Curves of the block runs
# ----------------------------------------------------------------------------

class Curve:
    """A block result on temperatures and log current factors.

    The decks force a current factor times the model's predicted current
    I0(T), so each curve is held against ln(I / I0(T)).
    """

    def __init__(self, temperatures, base_currents, factors, values):
        self.temperatures = np.asarray(temperatures, dtype=float)
        log_bases = np.log(np.asarray(base_currents, dtype=float))
        if len(self.temperatures) == 1:
            self.base = lambda values: np.full(np.shape(values), log_bases[0])
        else:
            self.base = CubicSpline(self.temperatures, log_bases)
        self.log_factors = np.log(np.asarray(factors, dtype=float))
        values = np.atleast_2d(np.asarray(values, dtype=float))
        if len(self.temperatures) == 1:
            self.single = CubicSpline(self.log_factors, values[0])
            self.spline = None
        else:
            self.spline = RectBivariateSpline(self.temperatures, self.log_factors, values, kx=3, ky=3, s=0)

    def position(self, temperatures, currents):
        temperatures, currents = np.broadcast_arrays(np.asarray(temperatures, dtype=float),
                                                     np.asarray(currents, dtype=float))
        if np.any(currents <= 0):
            raise ValueError("a forced current is not positive")
        offsets = np.log(currents) - self.base(temperatures)
        low, high = self.log_factors[0], self.log_factors[-1]
        if np.any(offsets < low - 1e-9) or np.any(offsets > high + 1e-9):
            raise ValueError(f"current factor {np.exp(offsets.min()):.3f} to {np.exp(offsets.max()):.3f} "
                             f"lies outside the simulated {np.exp(low):.2f} to {np.exp(high):.2f}")
        return temperatures, offsets

    def __call__(self, temperatures, currents, slope=False):
        """Value, or its slope against ln I with slope=True."""
        temperatures, offsets = self.position(temperatures, currents)
        if self.spline is None:
            if np.any(temperatures != self.temperatures[0]):
                raise ValueError(f"curve holds {self.temperatures[0]:g} C only")
            return self.single(offsets, 1 if slope else 0)
        return self.spline.ev(temperatures, offsets, dy=1 if slope else 0)


class RatioCurve:
    """Curves of the pair at the ratios of MN1's current to MN2's.

    Quadratic through the three simulated ratios, which span more than the
    mirror's error in every sample.
    """

    def __init__(self, curves):
        if len(curves) != len(blocks.PAIR_RATIOS):
            raise ValueError("one pair curve a ratio is needed")
        self.curves = curves

    def __call__(self, temperatures, currents, ratios=1.0, slope=False):
        values = [curve(temperatures, currents, slope) for curve in self.curves]
        ratios = np.asarray(ratios, dtype=float)
        total = 0.0
        for index, own in enumerate(blocks.PAIR_RATIOS):
            weight = 1.0
            for other in np.delete(blocks.PAIR_RATIOS, index):
                weight = weight * (ratios - other) / (own - other)
            total = total + weight * values[index]
        return total


class Model:
    """Pawref at one corner, built from its block runs.

    The diodes, units and trim tree come first. The pair, mirror, buffer and
    noise runs follow, each driven at the levels that the model predicts
    from the runs before it, and are added with their set_ methods.
    """

    def __init__(self, runs, structure, corner_temp, corner_vdd):
        self.corner_temp = corner_temp
        self.corner_vdd = corner_vdd
        self.structure = structure
        self.counts = structure["hbt"]
        self.tap_of_code = np.asarray(runs["trim"]["tap_of_code"])

        # diodes and units
        diodes = runs["diodes"]
        self.diode = RectBivariateSpline(diodes["temperatures"], diodes["log_currents"], diodes["vbe"],
                                         kx=3, ky=3, s=0)
        self.log_current_range = (diodes["log_currents"][0], diodes["log_currents"][-1])
        units = runs["units"]
        self.unit = {kind: CubicSpline(units["temperatures"], units[kind]) for kind in ("r", "k")}

        # resistor strings in units
        self.core_network = kit.Network(structure["core_units"])
        self.divider_network = kit.Network(structure["divider_units"])
        self.r_units, self.kr_units, self.divider_gain = self.strings()

        self.pair = None
        self.strings_run = None
        self.mirrors = None
        self.buffers = None
        self.noise = None
        for name in ("pair", "strings", "mirror", "buffer", "noise"):
            if runs.get(name) is not None:
                getattr(self, f"set_{name}")(runs[name])

    def set_pair(self, pair):
        def curves(values):
            return RatioCurve([Curve(pair["temperatures"], pair["base_currents"], blocks.FACTORS, value)
                               for value in values])

        self.pair = {name: curves(pair[key]) for name, key in (
            ("gate", "gate"), ("diff_low", "diff_low"), ("diff_high", "diff_high"), ("q1_share", "q1_share"),
            ("drain_low", "drain_low_share"), ("drain_high", "drain_high_share"))}
        self.pair.update(temperatures=np.asarray(pair["temperatures"], dtype=float),
                         drain_low_v=np.asarray(pair["drain_low"], dtype=float),
                         drain_high_v=np.asarray(pair["drain_high"], dtype=float))

    def set_mirror(self, mirror):
        self.mirrors = {"corner": {name: Curve(mirror["temperatures"], mirror["base_currents"], blocks.FACTORS,
                                               values) for name, values in mirror["corner"].items()}}
        if "search" in mirror:
            self.mirrors["search"] = {
                name: Curve([blocks.SEARCH_TEMPERATURE], [mirror["search_current"]], blocks.FACTORS, values[0])
                for name, values in mirror["search"].items()}

    def set_buffer(self, buffer):
        temperatures = np.asarray(buffer["temperatures"], dtype=float)
        self.buffers = {"corner": {name: CubicSpline(temperatures, buffer["corner"][name])
                                   for name in ("gain", "offset")},
                        "search": {name: float(np.ravel(buffer["search"][name])[0]) for name in ("gain", "offset")}}
        half = 0.5 * np.asarray(buffer["base_currents"])
        self.input_vsg = Curve(temperatures, half, blocks.FACTORS, buffer["input"])
        self.buffer_noise = buffer.get("noise")
        self.load_vgs = Curve(temperatures, half, blocks.FACTORS, buffer["load"])

    def set_strings(self, strings):
        temperatures = strings["temperatures"]
        self.strings_run = {name: CubicSpline(temperatures, strings[name], axis=0)
                            for name in ("r_ohm", "q2_share", "q3_share", "tap_ohm")}

    def r_ohm(self, temperatures, r_units):
        """R of each sample, from the string run where there is one."""
        if self.strings_run is None:
            return r_units[:, None] * self.unit["r"](temperatures)[None, :]
        return (r_units / self.r_units[0])[:, None] * self.strings_run["r_ohm"](temperatures)[None, :]

    def tap_ohm(self, temperatures, kr_units):
        """kR below each tap per ampere of output current, (samples, temperatures, taps)."""
        if self.strings_run is None:
            return kr_units[:, None, :] * self.unit["k"](temperatures)[None, :, None]
        return (kr_units / self.kr_units[0])[:, None, :] * self.strings_run["tap_ohm"](temperatures)[None, :, :]

    def share(self, name, temperatures):
        if self.strings_run is None:
            return np.ones(np.shape(temperatures))
        return self.strings_run[name](temperatures)

    def set_noise(self, noise):
        self.noise = noise

    def vgs1(self, temperatures, currents, slope=False):
        return self.pair["gate"](temperatures, currents, slope=slope)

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

    def vbe(self, group, temperatures, currents, area=1.0, slope=False):
        """VBE of a diode group at its total current, or dVBE/dln I."""
        temperatures, currents = np.broadcast_arrays(np.asarray(temperatures, dtype=float),
                                                     np.asarray(currents, dtype=float))
        log_currents = np.log(currents / (self.counts[group] * area))
        low, high = self.log_current_range
        if np.any(log_currents < low) or np.any(log_currents > high):
            raise ValueError(f"{group} device current {np.exp(log_currents.min()):.3g} to "
                             f"{np.exp(log_currents.max()):.3g} A lies outside the diode run")
        return self.diode.ev(temperatures, log_currents, dy=1 if slope else 0)

    def state(self, search):
        if self.mirrors is None:
            raise ValueError("the model has no mirror run yet")
        return "search" if search and "search" in self.mirrors else "corner"

    def supply(self, search):
        return blocks.SEARCH_VDD if search else self.corner_vdd

    def pair_share(self, name, temperatures, current, pc, ratios=1.0):
        """A pair curve at MN2C's drain level pc, between the two simulated."""
        low = np.interp(temperatures, self.pair["temperatures"], self.pair["drain_low_v"])
        high = np.interp(temperatures, self.pair["temperatures"], self.pair["drain_high_v"])
        share = (pc - low) / (high - low)
        return ((1 - share) * self.pair[f"{name}_low"](temperatures, current, ratios)
                + share * self.pair[f"{name}_high"](temperatures, current, ratios))

    def pair_difference(self, temperatures, current, pc, ratios=1.0):
        """VGS1 - VGS2 with MN2 at current, MN1 at ratios times it, MN2C's drain at pc."""
        return self.pair_share("diff", temperatures, current, pc, ratios)

    def pc_current(self, temperatures, current, search=False):
        """Current out of pc for the current in R, MN2's inner nodes beside it."""
        mirror = self.mirrors[self.state(search)]
        pc = self.supply(search) - mirror["pc_drop"](temperatures, current)
        return current * self.pair_share("drain", temperatures, current, pc)

    def q1_current(self, temperatures, current_1):
        """Current that reaches Q1 of the copy into ng."""
        return current_1 * self.pair["q1_share"](temperatures, current_1)

    def predicted_levels(self, temperatures, current, search=False):
        """Node levels and branch currents at the nominal sample."""
        mirror = self.mirrors[self.state(search)]
        pc_current = self.pc_current(temperatures, current, search)
        current_1 = mirror["ratio_1"](temperatures, pc_current) * pc_current
        current_out = mirror["ratio_3"](temperatures, pc_current) * pc_current
        return {
            "pc_current": pc_current,
            "current_1": current_1,
            "current_out": current_out,
            "pg_drop": mirror["vsg"](temperatures, pc_current),
            "pc_drop": mirror["pc_drop"](temperatures, pc_current),
            "ng": self.vbe("q1", temperatures, self.q1_current(temperatures, current_1))
            + self.vgs1(temperatures, current_1),
            "q2": self.vbe("q2", temperatures, current * self.share("q2_share", temperatures)),
            "q3": self.vbe("q3", temperatures, current_out * self.share("q3_share", temperatures)),
            "tap15": (self.vbe("q3", temperatures, current_out * self.share("q3_share", temperatures))
                      + current_out * self.tap_ohm(temperatures, self.kr_units)[0, :, 15]),
        }

    # ------------------------------------------------------------------------
    # Mismatch terms
    # ------------------------------------------------------------------------

    def pair_offset(self, temperatures, current, sample):
        """Shift of VGS1 - VGS2 in the equal-VGS pair."""
        vt, beta = sample.vt, sample.beta
        id_over_gm = self.vgs1(temperatures, current, slope=True)
        return ((vt["pair_1"] - vt["pair_2"])[:, None]
                - id_over_gm * (beta["pair_1"] - beta["pair_2"])[:, None])

    def mirror_error(self, copy, temperatures, current, sample, search=False):
        """Relative error of a PMOS copy against the diode MP2."""
        vt, beta = sample.vt, sample.beta
        gm_over_id = 1 / self.mirrors[self.state(search)]["vsg"](temperatures, current, slope=True)
        return (gm_over_id * (vt["mirror_2"] - vt[copy])[:, None]
                + (beta[copy] - beta["mirror_2"])[:, None])

    def buffer_offset(self, temperatures, current, sample):
        """Input offset of the buffer from its pair and its load mirror."""
        vt, beta = sample.vt, sample.beta
        half = 0.5 * current
        input_id_over_gm = self.input_vsg(temperatures, half, slope=True)
        load_id_over_gm = self.load_vgs(temperatures, half, slope=True)
        return ((vt["input_1"] - vt["input_2"])[:, None]
                + input_id_over_gm / load_id_over_gm * (vt["load_1"] - vt["load_2"])[:, None]
                + input_id_over_gm * (beta["input_1"] - beta["input_2"]
                                      + beta["load_1"] - beta["load_2"])[:, None])

    # ------------------------------------------------------------------------
    # Loop
    # ------------------------------------------------------------------------

    def loop_error(self, temperatures, current, sample, r_ohm, search):
        mirror = self.mirrors[self.state(search)]
        pc_current = self.pc_current(temperatures, current, search)
        ratio_1 = (mirror["ratio_1"](temperatures, pc_current)
                   * (1 + self.mirror_error("mirror_1", temperatures, pc_current, sample, search)))
        current_1 = ratio_1 * pc_current
        pc = self.supply(search) - mirror["pc_drop"](temperatures, current)
        delta_vbe = (self.vbe("q1", temperatures, self.q1_current(temperatures, current_1),
                              sample.area["q1"][:, None])
                     - self.vbe("q2", temperatures, current * self.share("q2_share", temperatures),
                                sample.area["q2"][:, None]))
        delta_vgs = (self.pair_difference(temperatures, current, pc, current_1 / current)
                     + self.pair_offset(temperatures, current, sample))
        return current * r_ohm - delta_vbe - delta_vgs

    def solve_current(self, temperatures, sample, r_units, search=False):
        """Current in R from the loop equation, by Newton on ln I."""
        r_ohm = self.r_ohm(temperatures, r_units)
        log_current = np.broadcast_to(np.log(self.first_current(temperatures)), r_ohm.shape).copy()
        for _ in range(40):
            current = np.exp(log_current)
            error = self.loop_error(temperatures, current, sample, r_ohm, search)
            nudge = 1e-4
            moved = self.loop_error(temperatures, current * np.exp(nudge), sample, r_ohm, search)
            step = error * nudge / (moved - error)
            log_current -= np.clip(step, -0.1, 0.1)
            if np.all(np.abs(step) < 1e-10):
                return np.exp(log_current)
        raise ValueError("loop current did not converge")

    def first_current(self, temperatures):
        """Current of R from the diodes and units alone, ideal pair and mirror."""
        temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
        r_ohm = self.r_units[0] * self.unit["r"](temperatures)
        log_current = np.log(BOLTZMANN_OVER_Q * (temperatures + 273.15) * np.log(8) / r_ohm)
        for _ in range(40):
            current = np.exp(log_current)
            error = current * r_ohm - self.vbe("q1", temperatures, current) + self.vbe("q2", temperatures, current)
            slope = (current * r_ohm - self.vbe("q1", temperatures, current, slope=True)
                     + self.vbe("q2", temperatures, current, slope=True))
            step = error / slope
            log_current -= np.clip(step, -0.2, 0.2)
            if np.all(np.abs(step) < 1e-10):
                return np.exp(log_current)
        raise ValueError("first current did not converge")

    def vref(self, temperatures, sample=None, search=False):
        """VREF at every code, shape (samples, temperatures, 16)."""
        if self.buffers is None:
            raise ValueError("the model has no buffer run yet")
        sample = sample or self.nominal()
        temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
        r_units, kr_units, divider_gain = self.strings(sample.scales)
        current = self.solve_current(temperatures, sample, r_units, search)

        mirror = self.mirrors[self.state(search)]
        pc_current = self.pc_current(temperatures, current, search)
        current_out = (mirror["ratio_3"](temperatures, pc_current) * pc_current
                       * (1 + self.mirror_error("mirror_3", temperatures, pc_current, sample, search)))
        vbe3 = self.vbe("q3", temperatures, current_out * self.share("q3_share", temperatures),
                        sample.area["q3"][:, None])
        taps = self.tap_ohm(temperatures, kr_units)[:, :, self.tap_of_code]
        vcore = vbe3[..., None] + current_out[..., None] * taps

        buffer = self.buffers["search" if search else "corner"]
        if search:
            gain = np.full(temperatures.shape, buffer["gain"])
            offset = np.full(temperatures.shape, buffer["offset"])
        else:
            gain, offset = buffer["gain"](temperatures), buffer["offset"](temperatures)
        offset = offset + self.buffer_offset(temperatures, current, sample)
        gain = gain * (divider_gain / self.divider_gain[0])[:, None]
        return gain[..., None] * (vcore + offset[..., None])

    def terms(self, temperatures, search=False):
        """Loop terms of the nominal sample, for the comparison record."""
        temperatures = np.atleast_1d(np.asarray(temperatures, dtype=float))
        current = self.solve_current(temperatures, self.nominal(), self.r_units, search)[0]
        levels = self.predicted_levels(temperatures, current, search)
        pc = self.supply(search) - levels["pc_drop"]
        buffer = self.buffers["search" if search else "corner"]
        if search:
            gain = np.full(temperatures.shape, buffer["gain"])
            offset = np.full(temperatures.shape, buffer["offset"])
        else:
            gain, offset = buffer["gain"](temperatures), buffer["offset"](temperatures)
        return {
            "current_a": current,
            "pc_share": levels["pc_current"] / current,
            "ratio_1": levels["current_1"] / current,
            "ratio_3": levels["current_out"] / current,
            "q1_share": self.pair["q1_share"](temperatures, levels["current_1"]),
            "delta_vbe_v": (self.vbe("q1", temperatures, self.q1_current(temperatures, levels["current_1"]))
                            - self.vbe("q2", temperatures, current)),
            "delta_vgs_v": self.pair_difference(temperatures, current, pc, levels["current_1"] / current),
            "pc_v": pc,
            "gain": gain,
            "offset_v": offset,
        }

    def nominal(self):
        return mismatch.Sample.nominal(self.structure)

    def trim(self, sample=None):
        """Code nearest 1.200 V at 27 C and 3.3 V, and the 16 levels there."""
        levels = self.vref([blocks.SEARCH_TEMPERATURE], sample, search=True)[:, 0, :]
        return choose_code(levels), levels

    # ------------------------------------------------------------------------
    # Noise
    # ------------------------------------------------------------------------

    def noise_densities(self):
        """Output noise of the core with its tree and of the buffer, V/rtHz."""
        if self.noise is None:
            raise ValueError("the model has no noise run")
        noise = self.noise
        return noise["freqs"], {"core": noise["buffer_gain"] * noise["core"], "buffer": noise["buffer"]}

    def noise_uvrms(self):
        freqs, parts = self.noise_densities()
        total = np.sqrt(sum(part ** 2 for part in parts.values()))
        return integrate_noise(freqs, total) * 1e6
