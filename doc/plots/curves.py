#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py  Datasheet PNGs, generated from the make plots runs
# ----------------------------------------------------------------------------

# The PNGs beside this script are its output. make plots runs each bench with
# signoff sim at no mismatch on the extracted core, copies the run folders to
# build/plots/BENCH/CORNER, and calls this script on them.

import os
import sys
import tomllib

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import measure  # noqa: E402

CONFIG = os.path.join(ROOT, "signoff", "pawref.toml")

THREE = ["typical", "slow_cold", "fast_hot"]
CORNERS = {
    "tc":    THREE,
    "trim":  THREE,
    "noise": ["typical", "fast_hot"],
    "psrr":  THREE,
    "loop":  THREE,
    "ramp":  THREE,
}

COLOURS = {"typical": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}

LIMIT_STYLE = {"color": "0.45", "linestyle": "--", "linewidth": 0.8}

# Every PNG must stay well inside a page of the datasheet
MAX_BYTES = 150_000


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def read_corners(path=CONFIG):
    """Corner settings of a configuration and the files it includes."""
    corners = {}
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.get("include")
    if include:
        corners.update(read_corners(os.path.join(ROOT, include)))
    for corner in config.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def corner_label(name, corners, with_temp=True):
    if name not in corners:
        raise CurveError(f"corner {name} is not in {CONFIG}")
    corner = corners[name]
    parts = [corner["process"]]
    if "res" in corner:
        parts.append(corner["res"])
    if with_temp:
        parts.append(f"{corner['temp']:g} C")
    parts.append(f"{corner['vdd']:.1f} V")
    return f"{name} ({', '.join(parts)})"


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def folder(data, bench, corner):
    path = os.path.join(data, bench, corner)
    if not os.path.isdir(path):
        raise CurveError(f"{path}: missing, run make plots")
    return path


def rejection_curve_db(gains):
    """Supply rejection in dB from the magnitude of vref/vdd."""
    gains = np.asarray(gains, dtype=float)
    if np.any(gains <= 0):
        raise CurveError("supply gain must be a positive magnitude")
    return -20 * np.log10(gains)


def trim_steps_mv(codes, vrefs):
    """Step from each code to the next, in mV, placed between the two codes."""
    measure.check_codes(codes, vrefs)
    return np.asarray(codes[1:], dtype=float) - 0.5, np.diff(vrefs) * 1e3


def loop_response(path):
    """Loop gain in dB and unwrapped phase in degrees from both injections."""
    freqs, loop = measure.injected_loop(path, "loop")
    return freqs, 20 * np.log10(np.abs(loop)), np.degrees(np.unwrap(np.angle(loop)))


def collect(data):
    """Every curve of the datasheet, read and checked before anything is drawn."""
    curves = {bench: {} for bench in CORNERS}
    for bench, names in CORNERS.items():
        for corner in names:
            path = folder(data, bench, corner)
            if bench == "tc":
                temps, (vrefs,) = measure.read_columns(os.path.join(path, "tc.txt"), 1)
                curves[bench][corner] = (temps, vrefs, measure.box_ppm(temps, vrefs))
            elif bench == "trim":
                code, search = measure.search(path)
                codes, (corner_vrefs,) = measure.read_columns(os.path.join(path, "corner.txt"), 1)
                middles, steps = trim_steps_mv(codes, corner_vrefs)
                curves[bench][corner] = (np.arange(16), search, code, middles, steps)
            elif bench == "noise":
                freqs, (density,) = measure.read_columns(os.path.join(path, "noise.txt"), 1)
                curves[bench][corner] = (freqs, density * 1e9)
            elif bench == "psrr":
                freqs, (gains,) = measure.read_columns(os.path.join(path, "psrr.txt"), 1)
                curves[bench][corner] = (freqs, rejection_curve_db(gains))
            elif bench == "loop":
                curves[bench][corner] = loop_response(path)
            elif bench == "ramp":
                fast_times, (fast,) = measure.read_columns(os.path.join(path, "ramp_10us.txt"), 1)
                slow_times, (slow,) = measure.read_columns(os.path.join(path, "ramp_1ms.txt"), 1)
                curves[bench][corner] = (fast_times * 1e6, fast, slow_times * 1e3, slow)
    return curves


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_figure(columns=1, rows=1, height=2.9, sharex=False):
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7})
    figure, axes = plt.subplots(rows, columns, figsize=(6.5, height), sharex=sharex, squeeze=False)
    for axis in axes.flat:
        axis.grid(True, which="major", color="0.88", linewidth=0.6)
    return figure, axes.flat


def save(figure, out, name, bench, corners):
    note = (f"Generated by make plots from signoff sim signoff/pawref.toml {bench} --samples 0 "
            f"at {', '.join(corners)}, extracted core")
    figure.text(0.995, 0.005, note, ha="right", va="bottom", fontsize=5.5, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = os.path.join(out, name)
    figure.savefig(path, dpi=120)
    plt.close(figure)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise CurveError(f"{path}: {size} bytes, over {MAX_BYTES}")
    return path


def draw_tc(curves, corners, out):
    figure, (axis,) = new_figure()
    for corner, (temps, vrefs, box) in curves.items():
        label = f"{corner_label(corner, corners, with_temp=False)}, {box:.1f} ppm/C"
        axis.plot(temps, vrefs, "o-", color=COLOURS[corner], markersize=3, linewidth=1, label=label)
    axis.set_title("VREF against temperature, code chosen at 27 C and 3.3 V")
    axis.set_xlabel("Temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.set_xlim(-45, 130)
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.4f"))
    axis.legend(loc="best")
    return save(figure, out, "vref_temperature.png", "tc", curves)


def draw_trim(curves, corners, out):
    figure, (left, right) = new_figure(columns=2)
    left.axhspan(1.196, 1.204, color="0.9", label="1.200 V ± 4 mV")
    for corner, (codes, search, code, middles, steps) in curves.items():
        left.plot(codes, search, "o-", color=COLOURS[corner], markersize=2.5, linewidth=1, label=corner)
        left.plot([code], [search[code]], "s", color=COLOURS[corner], markersize=6, markerfacecolor="none")
        right.plot(middles, steps, "o-", color=COLOURS[corner], markersize=2.5, linewidth=1,
                   label=corner_label(corner, corners))
    left.set_title("VREF against code at 27 C and 3.3 V")
    left.set_xlabel("Trim code (square: chosen)")
    left.set_ylabel("VREF (V)")
    left.legend(loc="upper left")
    right.axhline(6.0, **LIMIT_STYLE)
    right.set_title("Step between codes at the corner")
    right.set_xlabel("Trim code")
    right.set_ylabel("Step (mV)")
    right.set_ylim(0, 7)
    right.legend(loc="lower right")
    for axis in (left, right):
        axis.set_xticks(range(0, 16, 3))
    return save(figure, out, "vref_trim.png", "trim", curves)


def draw_noise(curves, corners, out):
    figure, (axis,) = new_figure()
    for corner, (freqs, density) in curves.items():
        axis.loglog(freqs, density, color=COLOURS[corner], linewidth=1.2, label=corner_label(corner, corners))
    axis.set_title("Output noise density, trimmed, 10 pF load")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("Noise (nV/rtHz)")
    axis.grid(True, which="minor", color="0.94", linewidth=0.4)
    axis.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.legend(loc="upper right")
    return save(figure, out, "noise_density.png", "noise", curves)


def draw_psrr(curves, corners, out):
    figure, (axis,) = new_figure()
    for corner, (freqs, rejection) in curves.items():
        axis.semilogx(freqs, rejection, color=COLOURS[corner], linewidth=1.2, label=corner_label(corner, corners))
    axis.plot([1e4], [40], "v", color="0.45", markersize=6, label="limit, 40 dB at 10 kHz")
    axis.set_title("Supply rejection, trimmed, 10 pF load")
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_ylim(bottom=0)
    axis.legend(loc="lower left")
    return save(figure, out, "psrr.png", "psrr", curves)


def draw_loop(curves, corners, out):
    figure, (gain_axis, phase_axis) = new_figure(rows=2, height=4.2, sharex=True)
    for corner, (freqs, gain, phase) in curves.items():
        gain_axis.semilogx(freqs, gain, color=COLOURS[corner], linewidth=1.2, label=corner_label(corner, corners))
        phase_axis.semilogx(freqs, phase, color=COLOURS[corner], linewidth=1.2)
    gain_axis.axhline(0, **LIMIT_STYLE)
    phase_axis.axhline(-180, **LIMIT_STYLE)
    gain_axis.set_title("Buffer loop gain with 10 pF load")
    gain_axis.set_ylabel("Gain (dB)")
    phase_axis.set_ylabel("Phase (deg)")
    phase_axis.set_xlabel("Frequency (Hz)")
    phase_axis.set_yticks(range(-270, 1, 45))
    gain_axis.legend(loc="lower left")
    return save(figure, out, "loop_gain.png", "loop", curves)


def draw_ramp(curves, corners, out):
    figure, (fast_axis, slow_axis) = new_figure(columns=2)
    for corner, (fast_times, fast, slow_times, slow) in curves.items():
        fast_axis.plot(fast_times, fast, color=COLOURS[corner], linewidth=1.1, label=corner_label(corner, corners))
        slow_axis.plot(slow_times, slow, color=COLOURS[corner], linewidth=1.1)
    for axis, end, unit, title in ((fast_axis, 10, "us", "10 us supply ramp"),
                                   (slow_axis, 1, "ms", "1 ms supply ramp")):
        axis.axhline(1.26, label="peak limit, 1.26 V", **LIMIT_STYLE)
        axis.axvline(end, color="0.6", linestyle=":", linewidth=0.8)
        axis.set_title(title)
        axis.set_xlabel(f"Time ({unit}), ramp ends at the dotted line")
        axis.set_ylim(0, 1.35)
    fast_axis.set_ylabel("VREF (V)")
    fast_axis.legend(loc="lower right")
    return save(figure, out, "power_up.png", "ramp", curves)


DRAW = {
    "tc": draw_tc,
    "trim": draw_trim,
    "noise": draw_noise,
    "psrr": draw_psrr,
    "loop": draw_loop,
    "ramp": draw_ramp,
}


def main(argv):
    if len(argv) != 3:
        print("usage: curves.py DATA OUT", file=sys.stderr)
        return 2
    data, out = argv[1:]
    try:
        corners = read_corners()
        curves = collect(data)
        os.makedirs(out, exist_ok=True)
        for bench, draw in DRAW.items():
            print(f"curves: wrote {draw(curves[bench], corners, out)}")
    except (CurveError, measure.MeasureError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
