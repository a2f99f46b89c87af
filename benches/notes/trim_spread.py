#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_spread.py  Trimmed output spread over mismatch samples
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

FIGURES = ("vref_v", "code", "code_ideal", "vref_untrimmed_v")
LINE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_([0-9]+)$")


class SpreadError(Exception):
    pass


def read_figures(path):
    """The search figures that measure.py printed for one run."""
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match and match.group(1) in FIGURES:
                if match.group(1) in found:
                    raise SpreadError(f"{path}: {match.group(1)} printed twice")
                try:
                    value = float(match.group(2))
                except ValueError:
                    raise SpreadError(f"{path}: {match.group(1)} is not a number")
                if not math.isfinite(value):
                    raise SpreadError(f"{path}: {match.group(1)} = {value}")
                found[match.group(1)] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SpreadError(f"{path}: no {', '.join(missing)}")
    return found


def read_samples(folder, corner, wanted):
    """Figures of samples 1 to wanted at the corner; every one must be there."""
    if not os.path.isdir(folder):
        raise SpreadError(f"{folder}: missing")
    seeds = set()
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if match and match.group(1) == corner:
            seeds.add(int(match.group(2)))
    absent = sorted(set(range(1, wanted + 1)) - seeds)
    if absent:
        raise SpreadError(f"{corner}: no run folder for samples {absent[:10]}")
    samples, failed = {}, []
    for seed in range(1, wanted + 1):
        try:
            samples[seed] = read_figures(os.path.join(folder, f"{corner}_sample_{seed}", "post.log"))
        except SpreadError:
            failed.append(seed)
    if failed:
        raise SpreadError(f"{corner}: {len(failed)} of {wanted} samples gave no figures (samples {failed})")
    return samples


def spread(samples):
    """Range of the trimmed output, codes used and the untrimmed spread."""
    if len(samples) < 2:
        raise SpreadError("a spread needs two samples or more")
    column = {name: np.array([figures[name] for figures in samples.values()]) for name in FIGURES}
    return {
        "vref_min_v": float(np.min(column["vref_v"])),
        "vref_max_v": float(np.max(column["vref_v"])),
        "code_min": int(np.min(column["code"])),
        "code_max": int(np.max(column["code"])),
        "code_ideal_mean": float(np.mean(column["code_ideal"])),
        "code_ideal_sigma": float(np.std(column["code_ideal"], ddof=1)),
        "untrimmed_sigma_mv": 1e3 * float(np.std(column["vref_untrimmed_v"], ddof=1)),
    }


def main(argv):
    if len(argv) != 4:
        print("usage: trim_spread.py RUN_FOLDER CORNER SAMPLES", file=sys.stderr)
        return 2
    folder, corner, wanted = argv[1], argv[2], int(argv[3])
    try:
        figures = spread(read_samples(folder, corner, wanted))
    except SpreadError as error:
        print(f"trim_spread: {error}", file=sys.stderr)
        return 1
    print(f"{corner} samples = {wanted}")
    for name, value in figures.items():
        print(f"{corner} {name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
