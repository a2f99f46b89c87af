# ----------------------------------------------------------------------------
# mismatch.py  Mismatch samples drawn from the kit's own sigmas
# ----------------------------------------------------------------------------
#
# Each draw follows the kit's mismatch libraries: one qarea a npn13G2
# instance, delvto and factuo Pelgrom terms a MOS, and rsh, w and l terms an
# rppd unit. The model turns them into output shifts with sensitivities from
# small-signal reasoning, scaled by Id/gm of kit devices of the cell's sizes
# taken from the device simulation (see equations.py). The dw and dl terms of
# the MOS (3 nm on lengths of 2 um and more) and the cascodes' own offsets,
# which reach the output only through output conductance, are left out.

import numpy as np

MOS_DEVICES = ["pair_1", "pair_2", "mirror_1", "mirror_2", "mirror_3",
               "input_1", "input_2", "load_1", "load_2"]
MOS_KIND = {"pair": "nmos", "mirror": "pmos", "input": "pmos", "load": "nmos"}

# rppd effective width grows by this over the drawn one
RPPD_WIDTH_GROWTH_UM = 0.006

SEED = 20240


class Sample:
    """Mismatch draws of one or many samples, one row each."""

    def __init__(self, area, vt, beta, scales):
        self.area = area
        self.vt = vt
        self.beta = beta
        self.scales = scales
        self.count = len(area["q1"])

    @classmethod
    def nominal(cls, structure):
        one = np.ones(1)
        zero = np.zeros(1)
        return cls({group: one for group in ("q1", "q2", "q3")},
                   {name: zero for name in MOS_DEVICES},
                   {name: zero for name in MOS_DEVICES},
                   {"core": np.ones((1, len(structure["core_units"]))),
                    "divider": np.ones((1, len(structure["divider_units"])))})


def unit_scales(random, count, units, size, terms):
    """Resistance factor of each rppd unit, as the kit's r3_cmc draws it."""
    width, length = size
    sheet_counts = random.normal(terms["rsh_centre"], terms["rsh_spread"], (count, units))
    sheet = np.exp(0.01 * sheet_counts * terms["rsh"] / np.sqrt(length * width))
    effective_width = width + RPPD_WIDTH_GROWTH_UM
    width_shift = random.normal(terms["w_centre"], terms["w_spread"], (count, units)) * terms["w"] / np.sqrt(length)
    length_shift = random.normal(terms["l_centre"], terms["l_spread"], (count, units)) * terms["l"] / np.sqrt(width)
    return sheet * (length + length_shift) / length * effective_width / (effective_width + width_shift)


def draw(structure, sigmas, count, seed=SEED):
    """count samples with a fixed seed."""
    random = np.random.default_rng(seed)

    # every npn13G2 instance carries its own area; a group's current
    # scales with the mean area of its devices
    area = {}
    for group in ("q1", "q2", "q3"):
        devices = structure["hbt"][group]
        area[group] = random.normal(1.0, sigmas["hbt"], (count, devices)).mean(axis=1)

    vt, beta = {}, {}
    for name in MOS_DEVICES:
        width, length, _ = structure["mos"][name]
        terms = sigmas["mos"][MOS_KIND[name.split("_")[0]]]
        root_area = np.sqrt(width * length)
        vt[name] = random.normal(0.0, terms["delvto"] / root_area, count)
        beta[name] = random.normal(0.0, terms["factuo"] / root_area, count)

    scales = {
        "core": unit_scales(random, count, len(structure["core_units"]), structure["core_unit_size"],
                            sigmas["rppd"]),
        "divider": unit_scales(random, count, len(structure["divider_units"]),
                               structure["divider_unit_size"], sigmas["rppd"]),
    }
    return Sample(area, vt, beta, scales)
