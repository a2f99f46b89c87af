#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tc_spread.py  Temperature coefficient spread over mismatch samples
# ----------------------------------------------------------------------------

import math
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^box_ppm = (\S+)$")
SAMPLE = re.compile(r"^(\w+)_sample_([0-9]+)$")


class SpreadError(Exception):
    pass


def read_figure(path):
    """The one box coefficient that measure.py printed for a run."""
    if not os.path.isfile(path):
        raise SpreadError(f"{path}: missing")
    found = []
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found.append(float(match.group(1)))
                except ValueError:
                    raise SpreadError(f"{path}: box_ppm is not a number")
    if len(found) != 1:
        raise SpreadError(f"{path}: expected one box_ppm, found {len(found)}")
    value = found[0]
    if not math.isfinite(value) or value < 0:
        raise SpreadError(f"{path}: box_ppm = {value}")
    return value


def read_samples(folder, corner):
    """Coefficient of every mismatch sample run at the corner, by seed."""
    if not os.path.isdir(folder):
        raise SpreadError(f"{folder}: missing")
    values = {}
    for name in os.listdir(folder):
        match = SAMPLE.match(name)
        if match and match.group(1) == corner:
            values[int(match.group(2))] = read_figure(os.path.join(folder, name, "post.log"))
    return values


def spread(values):
    """Mean, sigma, 95th percentile (linear between ranks) and largest."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise SpreadError("a spread needs two samples or more")
    return {
        "mean": float(np.mean(values)),
        "sigma": float(np.std(values, ddof=1)),
        "p95": float(np.percentile(values, 95)),
        "largest": float(np.max(values)),
    }


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: tc_spread.py RUN_FOLDER CORNER [SAMPLES]", file=sys.stderr)
        return 2
    folder, corner = argv[1], argv[2]
    wanted = int(argv[3]) if len(argv) == 4 else 30
    try:
        values = read_samples(folder, corner)
        if len(values) < wanted:
            raise SpreadError(f"{len(values)} samples at {corner}, expected {wanted}")
        figures = spread(list(values.values()))
    except SpreadError as error:
        print(f"tc_spread: {error}", file=sys.stderr)
        return 1
    worst = max(values, key=lambda seed: (values[seed], -seed))
    print(f"samples = {len(values)}")
    for name, value in figures.items():
        print(f"{name}_ppm = {value:.4f}")
    print(f"largest_seed = {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
