# ----------------------------------------------------------------------------
# make_cases.py  Writes the measurement test cases in tests/cases
# ----------------------------------------------------------------------------
#
# The folders beside this script are its output; rerun it after a change.

import os

import numpy as np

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
