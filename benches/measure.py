# ----------------------------------------------------------------------------
# measure.py  Pawref figures from the benches' data files
# ----------------------------------------------------------------------------

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.equations import integrate_noise  # noqa: E402

TARGET_V = 1.200
BAND = 0.01

# Least supply current of a running reference, the startup row's core bound
RUNNING_A = 12e-6

# A running reference lies within this of 1.200 V at any code and corner,
# and its tap within this of 1.200 V over the buffer's gain
RUNNING_BAND_V = 0.1
# the buffer's closed-loop gain of the specification, from the tap to VREF
BUFFER_GAIN = 23 / 20

# Supply dip of benches/brownout.sp: the falling edge starts at 5 us, the
# supply sits at 1.0 V from 6 us to 26 us and is back at 27 us
DIP_START = 5e-6
DIP_LOW_END = 26e-6
DIP_RETURN = 27e-6
DIP_LOW_V = 1.0

# Static loads of benches/load.sp, positive when VREF sources the current
SOURCE_A = 1e-3
SINK_A = -100e-6

# shortest hold of a load before the output is read at its end
LOAD_HOLD_S = 4e-6

# benches/converter.sp: conversions that start this long after the first
# are measured, and there must be at least this many of them
SKIP_S = 40e-6
CONVERSIONS = 3

# The output is read this long before each phase edge's half level, ahead
# of the 2 ns edge and the charge that the switch gates couple into VREF.
EDGE_LEAD_S = 2e-9

# Pins of benches/trim_open.sp: open until 40 us, then driven at code 8
OPEN_AT = 39.9e-6
DRIVEN_AT = 44.9e-6

# Run of benches/trim_midlevel.sp: code 8 to 40 us, code 0 to 45 us, code 15
# to 50 us, code 8 again, then the trim pins swept in turn from 55 us to 103 us
STATIC_AT = 39.9e-6
CODE0_AT = 44.9e-6
CODE15_AT = 49.9e-6
SWEEP_START = 55e-6
SWEEP_END = 103e-6


# Loads of benches/loop.sp: 10 pF in the deck, larger ones added afterwards
CLOAD_F = 10e-12
BARE_LOADS = (("47p", 47e-12), ("100p", 100e-12))


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_columns(path, vectors):
    """Read an ngspice wrdata file holding `vectors` scale/value pairs."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                rows.append([float(field) for field in line.split()])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row")
    if not rows:
        raise MeasureError(f"{path}: empty")
    widths = {len(row) for row in rows}
    if widths != {2 * vectors}:
        raise MeasureError(f"{path}: expected {2 * vectors} columns, got {sorted(widths)}")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds nan or inf")
    scale = data[:, 0]
    return scale, [data[:, 2 * index + 1] for index in range(vectors)]


def read_code(path):
    with open(path) as handle:
        text = handle.read().split()
    if len(text) != 1:
        raise MeasureError(f"{path}: expected one code")
    return int(float(text[0]))


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def check_codes(codes, vrefs):
    if len(codes) != 16 or not np.allclose(codes, np.arange(16)):
        raise MeasureError("trim sweep must hold codes 0 to 15 in order")
    if np.any(np.abs(np.asarray(vrefs)) < 0.1):
        raise MeasureError("trim sweep holds a dead output")


def choose_code(vrefs, target=TARGET_V):
    """Code nearest the target; the lower code wins a tie, as in the decks."""
    errors = np.abs(np.asarray(vrefs) - target)
    return int(np.argmin(errors))


def code_ideal(vrefs, target=TARGET_V):
    """Interpolated code for the target, extrapolated past the ends, never clipped."""
    vrefs = np.asarray(vrefs, dtype=float)
    slopes = np.diff(vrefs)
    if np.any(slopes <= 0):
        raise MeasureError("trim sweep is not monotonic")
    if target <= vrefs[0]:
        low = 0
    elif target >= vrefs[-1]:
        low = len(vrefs) - 2
    else:
        low = int(np.searchsorted(vrefs, target)) - 1
    return low + (target - vrefs[low]) / slopes[low]


def steps_mv(vrefs):
    """Largest and smallest change between adjacent codes, signed, in mV."""
    steps = np.diff(np.asarray(vrefs, dtype=float)) * 1e3
    return float(np.max(np.abs(steps))), float(np.min(steps))


# ----------------------------------------------------------------------------
# Temperature, supply rejection, noise and loop
# ----------------------------------------------------------------------------

def box_ppm(temps, vrefs):
    temps = np.asarray(temps, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    span = temps.max() - temps.min()
    if span < 100:
        raise MeasureError("temperature sweep spans under 100 C")
    average = 0.5 * (vrefs.max() + vrefs.min())
    return (vrefs.max() - vrefs.min()) / (average * span) * 1e6


def log_interp(freqs, values, at):
    freqs = np.asarray(freqs, dtype=float)
    if at < freqs.min() or at > freqs.max():
        raise MeasureError(f"{at} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(freqs), np.asarray(values, dtype=float)))


def rejection_db(freqs, gains, at):
    """Supply rejection in dB from |vref/vdd|, interpolated in dB over log f."""
    gains = np.asarray(gains, dtype=float)
    if np.any(gains <= 0):
        raise MeasureError("supply gain must be a positive magnitude")
    return -log_interp(freqs, 20 * np.log10(gains), at)


def double_injection(voltage_ratio, forward_current):
    """Loop gain from a voltage and a current injection at one break.

    voltage_ratio is -v(return)/v(forward) with the series source driven;
    forward_current is the share of a unit injected current that enters the
    forward side.
    """
    voltage_ratio = np.asarray(voltage_ratio)
    forward_current = np.asarray(forward_current)
    if np.any(forward_current == 0):
        raise MeasureError("no injected current enters the forward side")
    current_ratio = (1 - forward_current) / forward_current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margins(freqs, real, imag):
    """Phase margin (deg), unity-gain frequency (Hz) and gain margin (dB) of T."""
    freqs = np.asarray(freqs, dtype=float)
    loop = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if gain_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency")
    if phase[0] < -90 or phase[0] > 90:
        raise MeasureError("loop gain starts with the wrong sign")
    below = np.nonzero(gain_db <= 0)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to unity")
    upper = below[0]
    lower = upper - 1
    share = gain_db[lower] / (gain_db[lower] - gain_db[upper])
    log_ugf = math.log10(freqs[lower]) + share * (math.log10(freqs[upper]) - math.log10(freqs[lower]))
    phase_ugf = phase[lower] + share * (phase[upper] - phase[lower])
    crossing = np.nonzero(phase <= -180)[0]
    if len(crossing) == 0:
        margin_db = -float(gain_db[-1])
    else:
        upper = crossing[0]
        lower = upper - 1
        share = (phase[lower] + 180) / (phase[lower] - phase[upper])
        margin_db = -float(gain_db[lower] + share * (gain_db[upper] - gain_db[lower]))
    return 180.0 + float(phase_ugf), 10 ** log_ugf, margin_db


def loop_peaking(freqs, real, imag):
    """Low-frequency return ratio and closed-loop peaking (dB) of a loop.

    A positive return ratio is negative feedback, whose closed-loop gain is
    T/(1 + T). A negative one is positive feedback, which the loop multiplies
    by 1/(1 + T). The peaking is the largest magnitude of that gain.
    """
    freqs = np.asarray(freqs, dtype=float)
    loop = np.asarray(real, dtype=float) + 1j * np.asarray(imag, dtype=float)
    if len(freqs) < 2 or len(loop) != len(freqs):
        raise MeasureError("loop sweep holds no points")
    low = loop[0]
    if abs(low.imag) > abs(low.real):
        raise MeasureError("return ratio is not real at the lowest frequency")
    if np.any(np.abs(1 + loop) == 0):
        raise MeasureError("return ratio reaches -1")
    if low.real >= 0:
        closed = loop / (1 + loop)
    else:
        closed = 1 / (1 + loop)
    return float(low.real), float(20 * np.log10(np.max(np.abs(closed))))


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def settle_us(times, values, ramp_end, dc_value, band=BAND):
    """Time after ramp_end until the output stays within band of dc_value."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if dc_value <= 0:
        raise MeasureError("DC output must be positive")
    if times[-1] <= ramp_end:
        raise MeasureError("run ends before the ramp does")
    after = times >= ramp_end
    outside = np.abs(values - dc_value) > band * dc_value
    last = np.nonzero(outside & after)[0]
    if len(last) == 0:
        return 0.0
    index = last[-1]
    if index == len(times) - 1:
        return (times[-1] - ramp_end) * 1e6
    # interpolate the last entry into the band
    error_out = abs(values[index] - dc_value) - band * dc_value
    error_in = abs(values[index + 1] - dc_value) - band * dc_value
    share = error_out / (error_out - error_in)
    entry = times[index] + share * (times[index + 1] - times[index])
    return max(0.0, (entry - ramp_end) * 1e6)


def peak_v(times, values):
    """Highest output of a power-up run."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or len(np.asarray(times)) != len(values):
        raise MeasureError("power-up run holds no waveform")
    return float(np.max(values))


def window_mean(times, values, start, stop):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if start < times[0] or stop > times[-1] or stop <= start:
        raise MeasureError("averaging window lies outside the run")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, times, values)))


def worse(values, target):
    """The value farthest from target; the first wins a tie."""
    values = list(values)
    distances = [abs(value - target) for value in values]
    return values[distances.index(max(distances))]


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def held_output(times, currents, vrefs, load, hold=LOAD_HOLD_S):
    """Output at the end of the first stretch that carries the given load,
    which must last at least hold."""
    times = np.asarray(times, dtype=float)
    carries = np.abs(np.asarray(currents, dtype=float) - load) <= max(1e-3 * abs(load), 1e-9)
    near = np.nonzero(carries)[0]
    if len(near) == 0:
        raise MeasureError(f"run never carries {load * 1e6:.4g} uA")
    first = near[0]
    last = first
    while last + 1 < len(times) and carries[last + 1]:
        last += 1
    if times[last] - times[first] < hold:
        raise MeasureError(f"{load * 1e6:.4g} uA is held for {(times[last] - times[first]) * 1e6:.3g} us only")
    return float(np.asarray(vrefs, dtype=float)[last])


def crossings(times, values, level, rising):
    """Interpolated times where values pass level upwards or downwards."""
    times = np.asarray(times, dtype=float)
    above = np.asarray(values, dtype=float) >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    values = np.asarray(values, dtype=float)
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def connect_errors(times, vref, phase, skip=SKIP_S):
    """Output before the first conversion and its errors at the end of each
    connect phase (V), over the conversions that start skip after the first.

    phase is 1 while the converter's input is connected to VREF and 0
    otherwise, and its edges are found at the half level.
    """
    times = np.asarray(times, dtype=float)
    starts = crossings(times, phase, 0.5, rising=True)
    ends = crossings(times, phase, 0.5, rising=False)
    if len(starts) == 0:
        raise MeasureError("run holds no conversion")
    first = starts[0]
    if first - EDGE_LEAD_S < times[0]:
        raise MeasureError("run starts inside the first conversion")
    unloaded = float(np.interp(first - EDGE_LEAD_S, times, vref))
    errors = []
    for start in starts[starts >= first + skip - 1e-9]:
        later = ends[ends > start]
        if len(later):
            errors.append(float(np.interp(later[0] - EDGE_LEAD_S, times, vref)) - unloaded)
    return unloaded, np.array(errors)

# Trim pins
# ----------------------------------------------------------------------------

def open_pins(times, vrefs, joins):
    """Output with the pins open and driven at code 8, and their difference in mV."""
    times = np.asarray(times, dtype=float)
    if times[0] > 0 or times[-1] < DRIVEN_AT:
        raise MeasureError("run does not hold both the open and the driven pins")
    if np.interp(OPEN_AT, times, joins) > 1e-6 or np.interp(DRIVEN_AT, times, joins) < 1 - 1e-6:
        raise MeasureError("pins are not open first and driven after")
    opened = float(np.interp(OPEN_AT, times, vrefs))
    driven = float(np.interp(DRIVEN_AT, times, vrefs))
    if abs(driven - TARGET_V) > RUNNING_BAND_V:
        raise MeasureError(f"output with the pins driven is {driven:.4g} V, not the running state")
    return abs(opened - driven) * 1e3, opened, driven


def midlevel(times, vrefs, currents):
    """Range margin (mV) and supply current step (uA) of the pin sweeps."""
    times = np.asarray(times, dtype=float)
    vrefs = np.asarray(vrefs, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(times) < 2 or times[0] > 0 or times[-1] < SWEEP_END * (1 - 1e-6):
        raise MeasureError("run does not hold the codes and the whole pin sweep")
    static = float(np.interp(STATIC_AT, times, vrefs))
    static_current = float(np.interp(STATIC_AT, times, currents))
    code0 = float(np.interp(CODE0_AT, times, vrefs))
    code15 = float(np.interp(CODE15_AT, times, vrefs))
    if abs(static - TARGET_V) > RUNNING_BAND_V or static_current < RUNNING_A:
        raise MeasureError(f"code 8 gives {static:.4g} V and {static_current * 1e6:.3g} uA, not the running state")
    if code15 <= code0:
        raise MeasureError("code 15 does not lie above code 0")
    swept = times >= SWEEP_START
    steps = currents[swept] - static_current
    worst = int(np.argmax(np.abs(steps)))
    return {
        "range_margin_mv": min(vrefs[swept].min() - code0, code15 - vrefs[swept].max()) * 1e3,
        "idd_step_ua": abs(float(steps[worst])) * 1e6,
        "vref_lowest_v": float(vrefs[swept].min()),
        "vref_highest_v": float(vrefs[swept].max()),
        "vref_code0_v": code0,
        "vref_code15_v": code15,
        "idd_static_ua": static_current * 1e6,
        "idd_extreme_ua": float(currents[swept][worst]) * 1e6,
    }


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def read_state(path):
    """Output at the corner's operating point, which must be the running one."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        text = handle.read().split()
    try:
        value = float(text[0]) if len(text) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{path}: expected one output voltage")
    if abs(value - TARGET_V) > RUNNING_BAND_V:
        raise MeasureError(f"operating point at the corner gives {value:.4g} V, not the running state")
    return value


def check_power_ups(temps, values, target, what):
    """Each temperature's own power-up must end in the running state."""
    dead = np.abs(np.asarray(values) - target) > RUNNING_BAND_V
    if np.any(dead):
        first = int(np.argmax(dead))
        raise MeasureError(f"power-up at {temps[first]:g} C gives {what} of {values[first]:.4g} V, "
                           "not the running state")


def search(folder, state=True):
    """Code chosen from the search; with state, the corner's operating point
    must be the running one too."""
    codes, (vrefs,) = read_columns(os.path.join(folder, "search.txt"), 1)
    check_codes(codes, vrefs)
    code = choose_code(vrefs)
    used = read_code(os.path.join(folder, "code.txt"))
    if used != code:
        raise MeasureError(f"deck used code {used}, the search gives {code}")
    if state:
        read_state(os.path.join(folder, "state.txt"))
    return code, vrefs


def bench_trim_search(folder, state=False):
    code, vrefs = search(folder, state)
    return {
        "vref_v": float(vrefs[code]),
        "code": code,
        "code_ideal": code_ideal(vrefs),
        "vref_untrimmed_v": float(vrefs[8]),
    }


def bench_trim_state(folder):
    return bench_trim_search(folder, state=True)


def bench_trim(folder):
    figures = bench_trim_search(folder, state=True)
    codes, (corner,) = read_columns(os.path.join(folder, "corner.txt"), 1)
    check_codes(codes, corner)
    step_max, step_min = steps_mv(corner)
    figures["step_max_mv"] = step_max
    figures["step_min_mv"] = step_min
    return figures


def bench_tc(folder):
    search(folder, state=False)
    temps, (vrefs,) = read_columns(os.path.join(folder, "tc.txt"), 1)
    check_power_ups(temps, vrefs, TARGET_V, "an output")
    return {
        "box_ppm": box_ppm(temps, vrefs),
        "vref_min_v": float(np.min(vrefs)),
        "vref_max_v": float(np.max(vrefs)),
    }


# The low-frequency band of the datasheet, and the factor that turns its rms
# into an estimate of the peak-to-peak (a Gaussian lies outside plus or
# minus 3.3 sigma, 6.6 sigma from peak to peak, about 0.1% of the time)
LOW_BAND_HZ = (0.1, 10.0)
PEAK_TO_PEAK_PER_RMS = 6.6


def low_band_noise(freqs, density):
    """RMS over 0.1 to 10 Hz of a density swept across that band."""
    freqs = np.asarray(freqs, dtype=float)
    low, high = LOW_BAND_HZ
    if freqs.min() > low * (1 + 1e-6) or freqs.max() < high * (1 - 1e-6):
        raise MeasureError(f"the low-frequency sweep does not cover {low:g} to {high:g} Hz")
    inside = (freqs >= low * (1 - 1e-6)) & (freqs <= high * (1 + 1e-6))
    try:
        return integrate_noise(freqs[inside], np.asarray(density, dtype=float)[inside])
    except ValueError as error:
        raise MeasureError(f"low-frequency noise: {error}")


def bench_noise(folder):
    search(folder)
    freqs, (density,) = read_columns(os.path.join(folder, "noise.txt"), 1)
    low_freqs, (low_density,) = read_columns(os.path.join(folder, "noise_low.txt"), 1)
    rms = low_band_noise(low_freqs, low_density)
    return {
        "vn_1k_nv": log_interp(freqs, density, 1e3) * 1e9,
        "vn_low_uvrms": rms * 1e6,
        "vn_low_pp_uv": PEAK_TO_PEAK_PER_RMS * rms * 1e6,
    }


def bench_psrr(folder):
    search(folder)
    freqs, (gain,) = read_columns(os.path.join(folder, "psrr.txt"), 1)
    return {
        "psrr_10k_db": rejection_db(freqs, gain, 1e4),
        "psrr_dc_db": rejection_db(freqs, gain, freqs.min()),
    }


def injected_loop(folder, name):
    """Return ratio from the voltage and current injection files of a break."""
    freqs, (real, imag) = read_columns(os.path.join(folder, f"{name}_voltage.txt"), 2)
    current_freqs, (current_real, current_imag) = read_columns(os.path.join(folder, f"{name}_current.txt"), 2)
    if len(current_freqs) != len(freqs) or not np.allclose(current_freqs, freqs):
        raise MeasureError("the two injections were swept over different frequencies")
    return freqs, double_injection(real + 1j * imag, current_real + 1j * current_imag)


RESPONSES = ("fb", "inn", "break", "vref")


def raw_responses(folder, name):
    """Responses of fb, inn, the break's current and VREF to each injection."""
    freqs = None
    result = {}
    for kind in ("voltage", "current", "output"):
        kind_freqs, columns = read_columns(os.path.join(folder, f"{name}_raw_{kind}.txt"), 2 * len(RESPONSES))
        if freqs is None:
            freqs = kind_freqs
        elif len(kind_freqs) != len(freqs) or not np.allclose(kind_freqs, freqs):
            raise MeasureError(f"{name}: the injections were swept over different frequencies")
        result[kind] = {key: columns[2 * index] + 1j * columns[2 * index + 1]
                        for index, key in enumerate(RESPONSES)}
    return freqs, result


def loaded_loop(responses, admittance):
    """Loop gain with an admittance added from VREF to ground.

    The added load draws admittance v(vref), which is a current injected at
    VREF, so each injection's responses gain the output injection's times
    that current, solved for the loaded VREF.
    """
    output = responses["output"]

    def load(response):
        current = -admittance * response["vref"] / (1 + admittance * output["vref"])
        return {key: response[key] + output[key] * current for key in RESPONSES}

    voltage = load(responses["voltage"])
    current = load(responses["current"])
    return double_injection(-voltage["fb"] / voltage["inn"], -current["break"])


def capacitor(freqs, farads):
    return 2j * np.pi * np.asarray(freqs) * farads


def bench_loop(folder):
    search(folder)
    freqs, loop = injected_loop(folder, "loop")
    margin, ugf, gain_margin = loop_margins(freqs, loop.real, loop.imag)
    figures = {"pm_deg": margin, "ugf_hz": ugf, "gm_db": gain_margin}

    # larger loads on the bare output
    raw_freqs, raw = raw_responses(folder, "loop")
    for name, farads in BARE_LOADS:
        loop = loaded_loop(raw, capacitor(raw_freqs, farads - CLOAD_F))
        margin, ugf, _ = loop_margins(raw_freqs, loop.real, loop.imag)
        figures[f"pm_{name}_deg"] = margin
        figures[f"ugf_{name}_hz"] = ugf

    return figures


def bench_core(folder):
    code, _ = search(folder, state=False)
    temps, (tap,) = read_columns(os.path.join(folder, "core.txt"), 1)
    check_power_ups(temps, tap, TARGET_V / BUFFER_GAIN, "a tap")
    return {
        "box_ppm": box_ppm(temps, tap),
        "vcore_min_v": float(np.min(tap)),
        "vcore_max_v": float(np.max(tap)),
        "tap": code,
    }


def bench_core_loop(folder):
    search(folder)
    freqs, loop = injected_loop(folder, "core")
    rr_dc, peaking = loop_peaking(freqs, loop.real, loop.imag)
    figures = {"rr_dc": rr_dc, "peaking_db": peaking}

    # A return ratio that never reaches unity has no phase margin, so only
    # the peaking is printed and a row on pm_deg finds no value.
    if abs(loop[0]) > 1:
        margin, ugf, gain_margin = loop_margins(freqs, loop.real, loop.imag)
        figures.update({"pm_deg": margin, "ugf_hz": ugf, "gm_db": gain_margin})
    return figures


def ramp_run(folder, name, ramp_end, dc_value):
    times, (vref,) = read_columns(os.path.join(folder, name), 1)
    return settle_us(times, vref, ramp_end, dc_value), float(vref[-1]), peak_v(times, vref)


def bench_ramp(folder):
    search(folder)
    _, (dc_value, dc_current) = read_columns(os.path.join(folder, "dc.txt"), 2)
    if dc_current[0] < RUNNING_A:
        raise MeasureError(f"DC state draws {dc_current[0] * 1e6:.3g} uA, so the core is not running")
    fast, fast_final, fast_peak = ramp_run(folder, "ramp_10us.txt", 10e-6, float(dc_value[0]))
    slow, slow_final, slow_peak = ramp_run(folder, "ramp_1ms.txt", 1e-3, float(dc_value[0]))
    return {
        "settle_10us_us": fast,
        "settle_1ms_us": slow,
        "vref_final_v": worse([fast_final, slow_final], TARGET_V),
        "peak_10us_v": fast_peak,
        "peak_1ms_v": slow_peak,
        "peak_v": max(fast_peak, slow_peak),
    }


def bench_brownout(folder):
    times, (vref, vdd, idd) = read_columns(os.path.join(folder, "brownout.txt"), 3)
    if times[0] > 0 or times[-1] <= DIP_RETURN:
        raise MeasureError("brown-out run does not hold the whole dip")
    running = float(np.interp(DIP_START, times, vref))
    running_vdd = float(np.interp(DIP_START, times, vdd))
    running_idd = float(np.interp(DIP_START, times, idd))
    if abs(running - TARGET_V) > RUNNING_BAND_V:
        raise MeasureError(f"output before the dip is {running:.4g} V, not the running state")
    if running_idd < RUNNING_A:
        raise MeasureError(f"supply current before the dip is {running_idd * 1e6:.3g} uA, so the core is not running")

    # the deck's supply must really have dipped and come back
    dip = (times >= DIP_START) & (times <= DIP_RETURN)
    returned = float(np.interp(DIP_RETURN, times, vdd))
    if np.min(vdd[dip]) > DIP_LOW_V + 0.05 or abs(returned - running_vdd) > BAND * running_vdd:
        raise MeasureError("supply does not dip to 1.0 V and return")

    after = times >= DIP_START
    return {
        "settle_us": settle_us(times, vref, DIP_RETURN, running),
        "peak_v": peak_v(times[after], vref[after]),
        "running_v": running,
        "dip_vref_v": float(np.min(vref[dip])),
        "dip_idd_ua": float(np.interp(DIP_LOW_END, times, idd)) * 1e6,
    }


def supply_currents(folder, name):
    times, (core, start) = read_columns(os.path.join(folder, name), 2)
    stop = times[-1]
    return (window_mean(times, core, stop - 10e-6, stop) * 1e6,
            window_mean(times, start, stop - 10e-6, stop) * 1e6)


def bench_startup(folder):
    fast_core, fast_idle = supply_currents(folder, "startup_10us.txt")
    slow_core, slow_idle = supply_currents(folder, "startup_1ms.txt")
    return {"core_ua": min(fast_core, slow_core), "idle_ua": max(fast_idle, slow_idle)}


def bench_supply(folder):
    times, (current,) = read_columns(os.path.join(folder, "supply.txt"), 1)
    stop = times[-1]
    return {"idd_ua": window_mean(times, current, stop - 10e-6, stop) * 1e6}


def bench_load(folder):
    times, (vrefs, currents) = read_columns(os.path.join(folder, "load.txt"), 2)
    noload = held_output(times, currents, vrefs, 0.0)
    source = abs(held_output(times, currents, vrefs, SOURCE_A) - noload) * 1e3
    sink = abs(held_output(times, currents, vrefs, SINK_A) - noload) * 1e3
    regulation = max(source, sink)
    # An output that is not running even without load would move little
    # under it, so its regulation is at least its distance from 1.200 V.
    if abs(noload - TARGET_V) > RUNNING_BAND_V:
        regulation = max(regulation, abs(noload - TARGET_V) * 1e3)
    return {
        "source_mv": source,
        "sink_mv": sink,
        "regulation_mv": regulation,
        "noload_v": noload,
    }


def bench_converter(folder):
    times, (vref, phase) = read_columns(os.path.join(folder, "converter_bare.txt"), 2)
    unloaded, errors = connect_errors(times, vref, phase)
    if abs(unloaded - TARGET_V) > RUNNING_BAND_V:
        raise MeasureError(f"output before the first conversion is {unloaded:.4g} V, not the running state")
    if len(errors) < CONVERSIONS:
        raise MeasureError(f"the run measures {len(errors)} conversions, not {CONVERSIONS}")
    mean = float(np.mean(errors)) * 1e3
    return {
        "bare_error_mv": abs(mean),
        "bare_mean_mv": mean,
        "bare_worst_mv": float(np.max(np.abs(errors))) * 1e3,
        "bare_unloaded_v": unloaded,
    }


def bench_trim_open(folder):
    times, (vrefs, joins) = read_columns(os.path.join(folder, "open.txt"), 2)
    error, opened, driven = open_pins(times, vrefs, joins)
    return {"error_mv": error, "vref_open_v": opened, "vref_driven_v": driven}


def bench_trim_midlevel(folder):
    times, (vrefs, currents) = read_columns(os.path.join(folder, "midlevel.txt"), 2)
    return midlevel(times, vrefs, currents)


BENCHES = {
    "trim": bench_trim,
    "trim_search": bench_trim_search,
    "trim_state": bench_trim_state,
    "tc": bench_tc,
    "core": bench_core,
    "noise": bench_noise,
    "psrr": bench_psrr,
    "loop": bench_loop,
    "core_loop": bench_core_loop,
    "ramp": bench_ramp,
    "brownout": bench_brownout,
    "startup": bench_startup,
    "supply": bench_supply,
    "load": bench_load,
    "converter": bench_converter,

    "trim_open": bench_trim_open,
    "trim_midlevel": bench_trim_midlevel,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
