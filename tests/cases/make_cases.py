# ----------------------------------------------------------------------------
# make_cases.py  Writes the measurement test cases in tests/cases
# ----------------------------------------------------------------------------
#
# The folders beside this script are its output; rerun it after a change.

import os

import numpy as np

import network

HERE = os.path.dirname(os.path.abspath(__file__))


def write(folder, name, scale, *vectors):
    path = os.path.join(HERE, folder)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, name), "w") as handle:
        for index, point in enumerate(scale):
            fields = []
            for vector in vectors:
                fields += [f"{point:.10e}", f"{vector[index]:.10e}"]
            handle.write(" ".join(fields) + "\n")


def write_code(folder, code, state=1.1995):
    with open(os.path.join(HERE, folder, "code.txt"), "w") as handle:
        handle.write(f"{code}\n")
    with open(os.path.join(HERE, folder, "state.txt"), "w") as handle:
        handle.write(f"{state}\n")


codes = np.arange(16)

# 4 mV steps with 1.200 V at code 7.25
trim_27 = 1.200 + 0.004 * (codes - 7.25)
trim_corner = 1.200 + 0.005 * (codes - 7.25)
write("trim_good", "search.txt", codes, trim_27)
write("trim_good", "corner.txt", codes, trim_corner)
write_code("trim_good", 7)

# deck chose another code than the search gives
write("trim_wrong_code", "search.txt", codes, trim_27)
write("trim_wrong_code", "corner.txt", codes, trim_corner)
write_code("trim_wrong_code", 8)

# search alone, 3 mV steps with 1.200 V at code 9.4, and no corner sweep
trim_search = 1.200 + 0.003 * (codes - 9.4)
write("trim_search_only", "search.txt", codes, trim_search)
write_code("trim_search_only", 9)

# garbled row
os.makedirs(os.path.join(HERE, "trim_garbled"), exist_ok=True)
with open(os.path.join(HERE, "trim_garbled", "search.txt"), "w") as handle:
    handle.write("0 1.17\n1 nan\n2 x\n")
write_code("trim_garbled", 7)

# parabola over temperature, 1.2 V at 42.5 C down by 6.806 mV at both ends
temps = np.arange(-40, 126, 5.0)
write("tc_parabola", "search.txt", codes, trim_27)
write_code("tc_parabola", 7)
write("tc_parabola", "tc.txt", temps, 1.2 - 1e-6 * (temps - 42.5) ** 2)

# a dead operating point at the corner under a good search
write("psrr_dead_state", "search.txt", codes, trim_27)
write_code("psrr_dead_state", 7, state=-0.007)
freqs = np.logspace(0, 6, 121)
write("psrr_dead_state", "psrr.txt", freqs, np.full(121, 1e-8))

# single-pole supply gain, 1e-3 at DC and corner at 1 kHz
freqs = np.logspace(0, 6, 121)
write("psrr_pole", "search.txt", codes, trim_27)
write_code("psrr_pole", 7)
write("psrr_pole", "psrr.txt", freqs, 1e-3 / np.sqrt(1 + (freqs / 1e3) ** 2))

# noise density 100 nV/rtHz white plus 1/f corner at 100 Hz
freqs = np.logspace(1, 5, 81)
write("noise_flicker", "search.txt", codes, trim_27)
write_code("noise_flicker", 7)
write("noise_flicker", "noise.txt", freqs, 100e-9 * np.sqrt(1 + 100 / freqs))

# Raw responses of benches/loop_break.ngs from the small-signal loop of
# network.py with 10 pF and the Miller capacitor
def raw_files(folder):
    freqs = np.logspace(1, 8, 141)
    runs = network.injections(freqs, 2j * np.pi * freqs * 10e-12, network.MILLER)
    for kind, response in runs.items():
        vectors = []
        for key in ("fb", "inn", "break", "vref"):
            vectors += [response[key].real, response[key].imag]
        write(folder, f"loop_raw_{kind}.txt", freqs, *vectors)


# two-pole loop, 1000 at DC, poles at 1 kHz and 2 MHz, seen through a break
# whose return side has Zo = 65 kOhm against a forward side of 1 nF; the
# injections give T0 + a and (1 + T0)/a with a = Zo/Zi, and T = T0/(1 + a)
freqs = np.logspace(1, 8, 141)
bare = 1000 / ((1 + 1j * freqs / 1e3) * (1 + 1j * freqs / 2e6))
for folder, capacitance in (("loop_two_pole", 0.0), ("loop_loaded", 1e-9)):
    ratio = 65e3 * 2j * np.pi * freqs * capacitance
    loop = bare * (1 + ratio)
    voltage_ratio = loop + ratio
    forward = 1 / (1 + (1 + loop) / np.where(ratio == 0, 1e-30, ratio))
    write(folder, "search.txt", codes, trim_27)
    write_code(folder, 7)
    write(folder, "loop_voltage.txt", freqs, voltage_ratio.real, voltage_ratio.imag)
    write(folder, "loop_current.txt", freqs, forward.real, forward.imag)
    raw_files(folder)

# the small-signal loop itself, and a missing and a garbled raw file
for folder in ("loop_network", "loop_raw_missing", "loop_raw_garbled"):
    freqs = np.logspace(1, 8, 141)
    voltage = network.responses(freqs, 2j * np.pi * freqs * 10e-12, network.MILLER, vinject=1.0)
    current = network.responses(freqs, 2j * np.pi * freqs * 10e-12, network.MILLER, iinject=1.0)
    voltage_ratio = -voltage["fb"] / voltage["inn"]
    forward = -current["break"]
    write(folder, "search.txt", codes, trim_27)
    write_code(folder, 7)
    write(folder, "loop_voltage.txt", freqs, voltage_ratio.real, voltage_ratio.imag)
    write(folder, "loop_current.txt", freqs, forward.real, forward.imag)
    raw_files(folder)
os.remove(os.path.join(HERE, "loop_raw_missing", "loop_raw_output.txt"))
with open(os.path.join(HERE, "loop_raw_garbled", "loop_raw_current.txt"), "a") as handle:
    handle.write(" ".join(["1.0e+08 nan"] * 8) + "\n")

# first-order power-up to 1.2 V, tau 5 us, after ramps of 10 us and 1 ms
for folder, late in (("ramp_settles", 0.0), ("ramp_never", 0.05)):
    write(folder, "search.txt", codes, trim_27)
    write_code(folder, 7)
    write(folder, "dc.txt", [0.0], [1.2], [30e-6])
    times = np.linspace(0, 110e-6, 1101)
    vref = np.where(times < 10e-6, 0.0, 1.2 * (1 - np.exp(-(times - 10e-6) / 5e-6)))
    write(folder, "ramp_10us.txt", times, vref)
    times = np.linspace(0, 1.1e-3, 1101)
    vref = np.where(times < 1e-3, 0.0, 1.2 * (1 - np.exp(-(times - 1e-3) / 5e-6)) - late)
    write(folder, "ramp_1ms.txt", times, vref)

# supply dip to 1.0 V from 5 us to 27 us; the output falls with tau 2 us in
# the dip and comes back from zero with tau 5 us, to 1.2 V, 50 mV short of
# it, or from a 120 mV overshoot with tau 4 us
times = np.linspace(0, 90e-6, 451)
dip_vdd = np.interp(times, [0, 5e-6, 6e-6, 26e-6, 27e-6, 90e-6], [3.3, 3.3, 1.0, 1.0, 3.3, 3.3])
dip_idd = np.where((times > 5e-6) & (times < 27e-6), 0.0, 30e-6)
falling = np.where(times < 5e-6, 1.2, 1.2 * np.exp(-(times - 5e-6) / 2e-6))
since = np.maximum(times - 27e-6, 0.0)
recoveries = {"brownout_settles": 1.2 * (1 - np.exp(-since / 5e-6)),
              "brownout_never": 1.15 * (1 - np.exp(-since / 5e-6)),
              "brownout_overshoot": 1.2 + 0.12 * np.exp(-since / 4e-6)}
for folder, recovery in recoveries.items():
    write(folder, "brownout.txt", times, np.where(times < 27e-6, falling, recovery), dip_vdd, dip_idd)
settled = np.where(times < 27e-6, falling, recoveries["brownout_settles"])
write("brownout_dead", "brownout.txt", times, settled, dip_vdd, np.full(451, 0.2e-6))
write("brownout_no_dip", "brownout.txt", times, settled, np.full(451, 3.3), dip_idd)
write("brownout_garbled", "brownout.txt", times, settled, dip_vdd, dip_idd)
with open(os.path.join(HERE, "brownout_garbled", "brownout.txt"), "a") as handle:
    handle.write("9.02e-05 nan 9.02e-05 3.3 9.02e-05\n")

# dead reference at DC
write("ramp_dead", "search.txt", codes, trim_27)
write_code("ramp_dead", 7)
write("ramp_dead", "dc.txt", [0.0], [1.2], [0.2e-6])

# supply currents, 24 uA and 30 uA core, 0.2 and 0.4 uA start-up
times = np.linspace(0, 110e-6, 111)
write("startup_currents", "startup_10us.txt", times, np.full(111, 24e-6), np.full(111, 0.2e-6))
times = np.linspace(0, 1.1e-3, 111)
write("startup_currents", "startup_1ms.txt", times, np.full(111, 30e-6), np.full(111, 0.4e-6))
times = np.linspace(0, 110e-6, 111)
write("startup_swapped", "startup_10us.txt", times, np.full(111, 30e-6), np.full(111, 0.4e-6))
times = np.linspace(0, 1.1e-3, 111)
write("startup_swapped", "startup_1ms.txt", times, np.full(111, 24e-6), np.full(111, 0.2e-6))
times = np.linspace(0, 210e-6, 211)
write("supply_ramp", "supply.txt", times, np.where(times < 195e-6, 80e-6, 45e-6))

# core tap against temperature, a 2 mV parabola from 45 C down to -40 C
write("core_tap", "search.txt", codes, trim_27)
write_code("core_tap", 7)
write("core_tap", "core.txt", temps, 1.04 - 2e-3 * ((temps - 45) / 85) ** 2)

# noise summary: MP2's own total (9 uV) is wrong and left out for its two
# sources of 3 and 4 uV, and two R units of 2 uV form one group
shares_lines = [
    "onoise_total = 5.7445626465e-06",
    "onoise_total_n.xdut.xblocks.xcore.xmp2.nsg13_hv_pmos = 9.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xmp2.nsg13_hv_pmos_flicker = 3.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xmp2.nsg13_hv_pmos_idid = 4.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xr1.nr1 = 2.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xr1.nr1_body thermal noise = 2.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xr2.nr1 = 2.0e-06",
    "onoise_total_n.xdut.xblocks.xcore.xr2.nr1_body thermal noise = 2.0e-06",
]
for folder, lines in (("shares_known", shares_lines),
                      ("shares_reversed", shares_lines[:1] + shares_lines[:0:-1]),
                      ("shares_garbled", shares_lines[:3] + ["onoise_total_x = nan"]),
                      ("shares_short", ["onoise_total = 1e-05"] + shares_lines[1:])):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "devices.txt"), "w") as handle:
        handle.write("inoise_total = 1.0e-01\n" + "\n".join(lines) + "\n")

# power-up overshoot, 1.5 V at the end of the 10 us ramp and 1.3 V at 578 us
# of the 1 ms ramp, then the same peaks with the ramps swapped
times_fast = np.linspace(0, 110e-6, 1101)
times_slow = np.linspace(0, 1.1e-3, 1101)
for folder, (high_fast, high_slow) in (("ramp_overshoot", (0.3, 0.1)), ("ramp_overshoot_slow", (0.1, 0.3))):
    write(folder, "search.txt", codes, trim_27)
    write_code(folder, 7)
    write(folder, "dc.txt", [0.0], [1.2], [30e-6])
    vref = np.where(times_fast < 10e-6, (1.2 + high_fast) * times_fast / 10e-6,
                    1.2 + high_fast * np.exp(-(times_fast - 10e-6) / 5e-6))
    write(folder, "ramp_10us.txt", times_fast, vref)
    vref = 1.2 + high_slow * np.exp(-((times_slow - 578e-6) / 20e-6) ** 2)
    write(folder, "ramp_1ms.txt", times_slow, vref)

# core loop return ratios through a loaded break as in loop_loaded: a
# two-pole loop of 1000 with poles at 1 kHz and 500 kHz, and single-pole loops of 0.5 that never reach unity, one of
# negative and one of positive feedback
freqs = np.logspace(0, 8, 161)
ratio = 65e3 * 2j * np.pi * freqs * 1e-9
cases = (("core_two_pole", 1000 / ((1 + 1j * freqs / 1e3) * (1 + 1j * freqs / 5e5))),
         ("core_low_negative", 0.5 / (1 + 1j * freqs / 1e3)),
         ("core_low_positive", -0.5 / (1 + 1j * freqs / 1e3)))
for folder, bare in cases:
    loop = bare * (1 + ratio)
    voltage_ratio = loop + ratio
    forward = 1 / (1 + (1 + loop) / ratio)
    write(folder, "search.txt", codes, trim_27)
    write_code(folder, 7)
    write(folder, "core_voltage.txt", freqs, voltage_ratio.real, voltage_ratio.imag)
    write(folder, "core_current.txt", freqs, forward.real, forward.imag)

# the current injection's file is missing
write("core_missing", "search.txt", codes, trim_27)
write_code("core_missing", 7)
write("core_missing", "core_voltage.txt", freqs, voltage_ratio.real, voltage_ratio.imag)

# extraction: one HBT and one MOS in use, one dummy of each with every
# terminal on vss, and a resistor between two nets
pex_known = """* pawref_core, extracted by Magic
.subckt pawref_core vdd vss q1
X0 q1 q1 vss vss npn13g2 nx=1
X1 vss vss vss vss npn13g2 nx=1
X2 vdd vdd vdd vdd sg13_hv_pmos w=8u l=10u
X3 q1 vdd vdd vdd sg13_hv_pmos w=8u l=10u
X4 q1 vss vss rppd l=6.5u w=4u
C0 q1 vss 1.5f
.ends
"""
with open(os.path.join(HERE, "pex_known", "magic.spice"), "w") as handle:
    handle.write(pex_known)
with open(os.path.join(HERE, "pex_garbled", "magic.spice"), "w") as handle:
    handle.write(pex_known.replace("X4 q1 vss vss rppd", "X4 q1 vss rppd"))

# datasheet curves, one run folder a bench and corner as make plots leaves
# them: a 1 mV bow over temperature, 4 mV trim steps with 1.200 V at code
# 7.25, 100 nV/rtHz white noise, 60 dB of rejection at DC, the two-pole loop
# of loop_loaded and a first-order power-up
curve_corners = {"tc": ["typical", "slow_cold", "fast_hot"],
                 "trim": ["typical", "slow_cold", "fast_hot"],
                 "noise": ["typical", "fast_hot"],
                 "psrr": ["typical", "slow_cold", "fast_hot"],
                 "loop": ["typical", "slow_cold", "fast_hot"],
                 "ramp": ["typical", "slow_cold", "fast_hot"]}
curve_temps = np.arange(-40, 126, 15.0)
curve_freqs = np.logspace(0, 6, 25)
loop_freqs = np.logspace(1, 8, 29)
ratio = 65e3 * 2j * np.pi * loop_freqs * 1e-9
loop = 1000 / ((1 + 1j * loop_freqs / 1e3) * (1 + 1j * loop_freqs / 2e6)) * (1 + ratio)
voltage_ratio = loop + ratio
forward = 1 / (1 + (1 + loop) / ratio)
fast_times = np.linspace(0, 110e-6, 45)
slow_times = np.linspace(0, 1.1e-3, 45)
for case in ("curves_good", "curves_missing", "curves_garbled"):
    for bench, names in curve_corners.items():
        for corner in names:
            where = os.path.join(case, bench, corner)
            if case == "curves_missing" and (bench, corner) == ("ramp", "fast_hot"):
                continue
            write(where, "search.txt", codes, trim_27)
            write_code(where, 7)
            if bench == "tc":
                write(where, "tc.txt", curve_temps, 1.2 - 1e-3 * ((curve_temps - 42.5) / 82.5) ** 2)
            elif bench == "trim":
                write(where, "corner.txt", codes, trim_27)
            elif bench == "noise":
                write(where, "noise.txt", curve_freqs[4:], np.full(21, 100e-9))
            elif bench == "psrr":
                write(where, "psrr.txt", curve_freqs, 1e-3 / np.sqrt(1 + (curve_freqs / 1e3) ** 2))
            elif bench == "loop":
                write(where, "loop_voltage.txt", loop_freqs, voltage_ratio.real, voltage_ratio.imag)
                write(where, "loop_current.txt", loop_freqs, forward.real, forward.imag)
            elif bench == "ramp":
                write(where, "ramp_10us.txt", fast_times,
                      np.where(fast_times < 10e-6, 0.0, 1.2 * (1 - np.exp(-(fast_times - 10e-6) / 5e-6))))
                write(where, "ramp_1ms.txt", slow_times,
                      np.where(slow_times < 1e-3, 0.0, 1.2 * (1 - np.exp(-(slow_times - 1e-3) / 5e-6))))
with open(os.path.join(HERE, "curves_garbled", "psrr", "slow_cold", "psrr.txt"), "a") as handle:
    handle.write("1.0e+06 -\n")

# box coefficients of 30 mismatch samples as tc_spread.py finds them, 5 to
# 19.5 ppm/C in steps of 0.5 rising and falling with the seed, 29 samples,
# and one sample whose run printed no figure
spread_values = 5 + 0.5 * np.arange(30)
spread_cases = {"spread_rising": spread_values, "spread_falling": spread_values[::-1],
                "spread_short": spread_values[:29], "spread_garbled": spread_values}
for folder, values in spread_cases.items():
    for seed, value in enumerate(values, 1):
        run = os.path.join(HERE, folder, "tc", f"typical_sample_{seed}")
        os.makedirs(run, exist_ok=True)
        with open(os.path.join(run, "post.log"), "w") as handle:
            if folder == "spread_garbled" and seed == 17:
                handle.write("measure: tc: tc.txt: missing\n")
            else:
                handle.write(f"box_ppm = {value:.8g}\nvref_min_v = 1.1975\nvref_max_v = 1.1992\n")
    nominal = os.path.join(HERE, folder, "tc", "typical")
    os.makedirs(nominal, exist_ok=True)
    with open(os.path.join(nominal, "post.log"), "w") as handle:
        handle.write("box_ppm = 8.2\n")

# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

# Load steps as in benches/load.sp, each hold starting with a 5 mV swing
# that dies out with tau 1 us. At the end of its hold the output is 2 mV
# low at 1 mA sourced, sits 0.2 mV low after it and rises 1 mV from there
# at 100 uA sunk; in the second case it rises 0.5 mV sourced and falls
# 3 mV sunk.
load_times = np.union1d(np.arange(0, 45e-6 + 1e-12, 0.1e-6), [5e-6, 7e-6, 25e-6, 27e-6, 29e-6, 45e-6])
load = np.interp(load_times, [0, 5e-6, 7e-6, 25e-6, 27e-6, 29e-6, 45e-6], [0, 0, 1e-3, 1e-3, 0, -100e-6, -100e-6])
swing = np.where(load_times > 7e-6, 5e-3 * np.exp(-(load_times - 7e-6) / 1e-6), 0.0)
swing += np.where(load_times > 29e-6, 5e-3 * np.exp(-(load_times - 29e-6) / 1e-6), 0.0)
after = np.where(load_times > 25e-6, -0.2e-3, 0.0)
source_worse = 1.2 + after - np.where(load > 0, 2.0, 10.0) * load - swing
sink_worse = 1.2 + np.where(load > 0, 0.5, 30.0) * load + swing
write("load_source_worse", "load.txt", load_times, source_worse, load)
write("load_sink_worse", "load.txt", load_times, sink_worse, load)
short = load_times <= 8e-6
write("load_short", "load.txt", load_times[short], source_worse[short], load[short])
write("load_wrong_sign", "load.txt", load_times, source_worse, -load)
write("load_dead", "load.txt", load_times, 0.02 - 10.0 * load, load)
write("load_garbled", "load.txt", load_times, source_worse, load)
with open(os.path.join(HERE, "load_garbled", "load.txt"), "a") as handle:
    handle.write("4.51e-05 nan 4.51e-05 -1e-4\n")

# Converter input as in benches/converter.sp: connect from 2 us every 8 us
# with 2 ns edges, the output dipping by 0.3 V at each connection and
# recovering with tau 0.2 us to its own error at the end of the phase. The
# first five conversions are 20 mV low and must be left out.
CONVERSION_START = 2e-6
CONVERSION_PERIOD = 8e-6


def connect_phase(times):
    since = np.mod(times - CONVERSION_START, CONVERSION_PERIOD)
    rise = np.clip(since / 2e-9, 0, 1)
    fall = np.clip((since - 3.988e-6) / 2e-9, 0, 1)
    return np.where(times < CONVERSION_START, 0.0, rise - fall)


def converter_run(folder, name, errors_mv, stop=62.2e-6, unloaded=1.2):
    edges = []
    for start in np.arange(CONVERSION_START, stop, CONVERSION_PERIOD):
        edges += [start, start + 2e-9, start + 3.988e-6, start + 3.990e-6]
    times = np.union1d(np.arange(0, stop, 0.1e-6), [edge for edge in edges if edge < stop])
    errors = np.concatenate([np.full(5, 20.0), errors_mv]) * 1e-3
    index = np.floor((times - CONVERSION_START) / CONVERSION_PERIOD).astype(int)
    since = times - CONVERSION_START - index * CONVERSION_PERIOD
    dip = np.where(since >= 2e-9, 0.3 * np.exp(-np.maximum(since - 2e-9, 0) / 0.2e-6), 0.0)
    error = np.where(since >= 2e-9, errors[np.clip(index, 0, len(errors) - 1)],
                     errors[np.clip(index - 1, 0, len(errors) - 1)])
    vref = np.where(times < CONVERSION_START + 2e-9, unloaded, unloaded - error - dip)
    write(folder, name, times, vref, connect_phase(times))


converter_run("converter_droop", "converter_bare.txt", [0.6, 0.2, 0.1])
converter_run("converter_reversed", "converter_bare.txt", [0.1, 0.2, 0.6])
converter_run("converter_rising", "converter_bare.txt", [-0.6, -0.2, -0.1])
converter_run("converter_short", "converter_bare.txt", [0.6, 0.2], stop=54.2e-6)
converter_run("converter_dead", "converter_bare.txt", [0.6, 0.2, 0.1], unloaded=0.3)
converter_run("converter_garbled", "converter_bare.txt", [0.6, 0.2, 0.1])
with open(os.path.join(HERE, "converter_garbled", "converter_bare.txt"), "a") as handle:
    handle.write("6.23e-05 1.2 6.23e-05\n")

# ----------------------------------------------------------------------------
# Model: an ideal PTAT and CTAT pair
# ----------------------------------------------------------------------------
#
# Q2 is 8 times Q1, so VBE1 - VBE2 = VT ln 8 at any current, R is 2 units of
# 2 kOhm and Rk is 3 units below tap[0] plus one a code. VBE3 falls by
# exactly 5 VT ln 8 / T, so code 7 is flat and
#   VREF = 1.200 + 1.15 (code - 7) / 2 VT ln 8.
# One device makes VBE3 at the ideal current I(T) = VT ln 8 / (2 unit) and
# VT per e-fold of current. The buffer has a gain of 1.15 and no offset, the
# mirror a ratio of 1, the pair no difference at equal currents.

BOLTZMANN_OVER_Q = 8.617333262e-5
UNIT_OHM = 4000.0
PTAT_SLOPE = BOLTZMANN_OVER_Q * np.log(8)
BLOCK_TEMPERATURES = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
LOG_CURRENTS = np.arange(-18.5, -10.9 + 1e-9, 0.1)
FACTORS = np.arange(0.8, 1.2 + 1e-9, 0.05)
PAIR_RATIOS = [0.98, 1.0, 1.02]


def thermal(celsius):
    return BOLTZMANN_OVER_Q * (np.asarray(celsius, dtype=float) + 273.15)


def ideal_vbe3(celsius):
    return 1.2 / 1.15 - 5 * PTAT_SLOPE * (np.asarray(celsius, dtype=float) + 273.15)


def ideal_current(celsius):
    return thermal(celsius) * np.log(8) / (2 * UNIT_OHM)


model_cells = """* model test cells
.subckt pawref_core vdd vss pg pc ng ngate tap[15] tap[14] tap[13] tap[12] tap[11] tap[10] tap[9]
+ tap[8] tap[7] tap[6] tap[5] tap[4] tap[3] tap[2] tap[1] tap[0]
X1 q1 q1 vss vss npn13g2 nx=1 selft=0
""" + "".join(f"X{2 + index} q2 q2 vss vss npn13g2 nx=1 selft=0\n" for index in range(8)) + """X10 q3 q3 vss vss npn13g2 nx=1 selft=0
X11 d1 ngate q1 vss sg13_hv_nmos w=240u l=5u
X12 r2 ngate d2 vss sg13_hv_nmos w=240u l=5u
X13 s1 pg vdd vdd sg13_hv_pmos w=32u l=10u
X14 vdd pg s2 vdd sg13_hv_pmos w=32u l=10u
X15 s3 pg vdd vdd sg13_hv_pmos w=32u l=10u
X50 ng ngate d1 vss sg13_hv_nmos w=1920u l=0.45u ng=192
X51 pc ngate d2 vss sg13_hv_nmos w=1920u l=0.45u ng=192
X52 ng pc s1 s1 sg13_hv_pmos w=24u l=3u ng=4
X53 pg pc s2 s2 sg13_hv_pmos w=24u l=3u ng=4
X54 tap[15] pc s3 s3 sg13_hv_pmos w=24u l=3u ng=4
X16 r2 rs1 vss rppd l=6.5u w=4u
X17 rs1 q2 vss rppd l=6.5u w=4u
""" + "".join(f"X{18 + index} tap[{15 - index}] tap[{14 - index}] vss rppd l=6.5u w=4u\n" for index in range(15)) + """X40 tap[0] k1 vss rppd l=6.5u w=4u
X41 k1 k2 vss rppd l=6.5u w=4u
X42 k2 q3 vss rppd l=6.5u w=4u
X43 pg b1 vss rppd l=6.5u w=4u
X44 b1 pc vss rppd l=6.5u w=4u
C1 q1 vss 1f
.ends
.subckt pawref_buffer vdd vss pg pc inp inn fb out
XM1 x inp tail tail sg13_hv_pmos w=400u l=2u ng=16 m=1
XM2 mir inn tail tail sg13_hv_pmos w=400u l=2u ng=16 m=1
XM3 x mir vss vss sg13_hv_nmos w=20u l=20u ng=2 m=1
XM4 mir mir vss vss sg13_hv_nmos w=20u l=20u ng=2 m=1
XRZ x zc vss rppd w=1e-6 l=46e-6 m=1 b=0
XRF1 out div1 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRF2 div1 div2 vss rppd w=1e-6 l=96e-6 m=1 b=0
XRF3 div2 fb vss rppd w=1e-6 l=96e-6 m=1 b=0
""" + "".join(f"XRG{index + 1} {'fb' if index == 0 else f'div{index + 2}'} {'vss' if index == 19 else f'div{index + 3}'} vss rppd w=1e-6 l=96e-6 m=1 b=0\n" for index in range(20)) + """.ends
"""


def write_values(folder, name, values):
    path = os.path.join(HERE, folder)
    os.makedirs(path, exist_ok=True)
    with open(os.path.join(path, name), "w") as handle:
        for key, value in values.items():
            handle.write(f"{key} = {value:.10e}\n")


def write_ideal_model(folder):
    os.makedirs(os.path.join(HERE, folder), exist_ok=True)
    with open(os.path.join(HERE, folder, "cells.spice"), "w") as handle:
        handle.write(model_cells)

    factors = np.array(FACTORS)
    for celsius in BLOCK_TEMPERATURES:
        vt, base = thermal(celsius), ideal_current(celsius)
        currents = np.exp(LOG_CURRENTS)
        write(os.path.join(folder, "diodes"), f"diodes_{celsius}", LOG_CURRENTS,
              ideal_vbe3(celsius) + vt * np.log(currents / base))
        write_values(os.path.join(folder, "units"), f"units_{celsius}",
                     {"r_ohm": UNIT_OHM, "k_ohm": UNIT_OHM})

        # pair: MN1 in weak inversion at n = 1.4, every current reaching Q1
        scale, columns = [], [[] for _ in range(6)]
        for ratio in PAIR_RATIOS:
            forced = base * factors
            gate = 0.5 + 1.4 * vt * np.log(ratio * forced / 1e-7)
            difference = 1.4 * vt * np.log(ratio) * np.ones(len(factors))
            for column, value in zip(columns, (gate, difference, difference, ratio * forced, -forced, -forced)):
                column.extend(value)
            scale.extend(factors)
        write(os.path.join(folder, "pair"), f"pair_{celsius}", scale, *[np.array(column) for column in columns])

        forced = base * factors
        vsg = 1.0 + 0.1 * np.log(forced / 1e-6)
        write(os.path.join(folder, "mirror"), f"mirror_{celsius}", factors, forced, forced, vsg, vsg + 0.3)
        write(os.path.join(folder, "buffer"), f"buffer_{celsius}", [1.02, 1.06], [1.15 * 1.02, 1.15 * 1.06])
        write(os.path.join(folder, "buffer"), f"devices_{celsius}", factors,
              0.6 + 1.3 * vt * np.log(0.5 * forced / 1e-7), 0.7 + 0.08 * np.log(0.5 * forced / 1e-6))
    write(os.path.join(folder, "buffer"), "buffer_search", [1.02, 1.06], [1.15 * 1.02, 1.15 * 1.06])

    # trim tree: code c passes tap c
    write_values(os.path.join(folder, "trim"), "levels.txt", {"v(level0)": 1.015, "v(level15)": 1.015 + 0.0036 * 15})
    write_values(os.path.join(folder, "trim"), "trim.txt",
                 {f"v(select{code})": 1.015 + 0.0036 * code for code in range(16)})

    # core with its tree 100 and 10 nV/rtHz in power, the buffer a gain of
    # 1.15 and 1 nV/rtHz of its own
    freqs = np.logspace(1, 5, 81)
    write(os.path.join(folder, "core_noise"), "core_noise", freqs, np.full(81, np.hypot(100e-9, 10e-9)))
    write(os.path.join(folder, "buffer"), "buffer_noise", freqs, np.full(81, 1e-9), np.full(81, 1e-9 / 1.15))


write_ideal_model("model_ideal")

# kit mismatch terms in the kit's own layout, with figures unlike the kit's
# so that a test sees them read; the garbled copy has no qarea
kit_files = {
    "sg13g2_hbt_mod_mismatch.lib": """* npn13G2 mismatch
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
.param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'
.ends npn13G2
""",
    "sg13g2_moshv_mismatch.lib": """* hv mismatch parameters
.param sg13g2_hv_nmos_delvto_mm  = 0.008
.param sg13g2_hv_nmos_factuo_mm  = 0.006
.param sg13g2_hv_pmos_delvto_mm  = 0.005
.param sg13g2_hv_pmos_factuo_mm  = 0.003
""",
    "resistors_mod_mismatch.lib": """* rppd mismatch
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for l
.model res_rppd r3_cmc
+smm_rsh=2.0 ; relative standard deviation for rsh [%]
+smm_w=0.02  ; absolute standard deviation for w [um]
+smm_l=0.03  ; absolute standard deviation for l [um]
.ends rppd
""",
}
for folder, files in (("model_kit", kit_files),
                      ("model_kit_garbled", dict(kit_files, **{
                          "sg13g2_hbt_mod_mismatch.lib": kit_files["sg13g2_hbt_mod_mismatch.lib"].replace(
                              ".param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'\n", "")}))):
    models = os.path.join(HERE, folder, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    os.makedirs(models, exist_ok=True)
    for name, text in files.items():
        with open(os.path.join(models, name), "w") as handle:
            handle.write(text)

# ----------------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------------

# pins open until 40 us and driven after; the output moves from the open
# level to 1.2000 V, or stays dead, or the pins are never joined
times = np.linspace(0, 45e-6, 451)
joins = np.where(times < 40.005e-6, 0.0, 1.0)
for folder, opened in (("open_above", 1.2003), ("open_code0", 1.1680)):
    write(folder, "open.txt", times, np.where(times < 40e-6, opened, 1.2), joins)
write("open_never_joined", "open.txt", times, np.full(451, 1.2), np.zeros(451))
write("open_dead", "open.txt", times, np.where(times < 40e-6, 1.2, 0.01), joins)
write("open_garbled", "open.txt", times, np.full(451, 1.2), joins)
with open(os.path.join(HERE, "open_garbled", "open.txt"), "a") as handle:
    handle.write("4.51e-05 nan 4.51e-05 1\n")

# codes 0 and 15 at 1.168 V and 1.228 V, 44 uA at code 8, and the pins
# swept from 55 us to 103 us
midlevel_times = np.linspace(0, 115e-6, 1151)


def midlevel_case(folder, extremes, static=1.2, stop=115e-6):
    vrefs = np.where(midlevel_times < 40e-6, static, 1.2)
    vrefs = np.where((midlevel_times >= 40e-6) & (midlevel_times < 45e-6), 1.168, vrefs)
    vrefs = np.where((midlevel_times >= 45e-6) & (midlevel_times < 50e-6), 1.228, vrefs)
    currents = np.full(len(midlevel_times), 44e-6)
    for at, vref, current in extremes:
        index = int(round(at / 0.1e-6))
        vrefs[index] = vref if vref is not None else vrefs[index]
        currents[index] = current if current is not None else currents[index]
    kept = midlevel_times <= stop
    write(folder, "midlevel.txt", midlevel_times[kept], vrefs[kept], currents[kept])


# lowest 0.5 mV above code 0, highest 3.5 mV below code 15, 2.5 uA up
midlevel_case("midlevel_low", [(60e-6, 1.1685, None), (80e-6, 1.2245, None), (100e-6, None, 46.5e-6)])

# lowest 3.0 mV above code 0, highest 0.2 mV below code 15, 1 uA up and 3 uA down
midlevel_case("midlevel_high", [(60e-6, 1.171, 45e-6), (90e-6, 1.2278, None), (101e-6, None, 41e-6)])

# the output rails at 3.1 V with a pin half way; a spike before the sweep
# counts for neither figure
midlevel_case("midlevel_railed", [(52e-6, 1.3, 90e-6), (100e-6, 3.1, None)])

midlevel_case("midlevel_short", [], stop=100e-6)
midlevel_case("midlevel_dead", [], static=0.0)
midlevel_case("midlevel_garbled", [])
with open(os.path.join(HERE, "midlevel_garbled", "midlevel.txt"), "a") as handle:
    handle.write("1.151e-04 x 1.151e-04 4.4e-05\n")
