# ----------------------------------------------------------------------------
# test_measure.py  Known answers for the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
sys.path.insert(0, os.path.join(HERE, "cases"))

import measure  # noqa: E402
import network  # noqa: E402

CASES = os.path.join(HERE, "cases")
SCRIPT = os.path.join(HERE, "..", "benches", "measure.py")


def run(bench, case):
    environment = dict(os.environ, SIGNOFF_DIR=os.path.join(CASES, case))
    result = subprocess.run([sys.executable, SCRIPT, bench], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

def test_trim_figures():
    code, figures = run("trim", "trim_good")
    assert code == 0
    assert figures["code"] == 7
    assert figures["vref_v"] == pytest.approx(1.199, abs=1e-6)
    assert figures["code_ideal"] == pytest.approx(7.25, abs=1e-6)
    assert figures["vref_untrimmed_v"] == pytest.approx(1.203, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(5.0, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-6)


def test_trim_deck_code_must_agree():
    code, figures = run("trim", "trim_wrong_code")
    assert code != 0 and not figures


def test_trim_garbled_fails():
    code, figures = run("trim", "trim_garbled")
    assert code != 0 and not figures


def test_trim_missing_fails():
    code, figures = run("trim", "no_such_case")
    assert code != 0 and not figures


@pytest.mark.parametrize("bench", ["trim_search", "trim_state"])
def test_trim_search_figures(bench):
    code, figures = run(bench, "trim_good")
    assert code == 0
    assert figures == pytest.approx({"code": 7, "vref_v": 1.199, "code_ideal": 7.25,
                                     "vref_untrimmed_v": 1.203}, abs=1e-6)


def test_trim_search_needs_no_corner_sweep():
    code, figures = run("trim_search", "trim_search_only")
    assert code == 0
    assert figures == pytest.approx({"code": 9, "vref_v": 1.1988, "code_ideal": 9.4,
                                     "vref_untrimmed_v": 1.1958}, abs=1e-6)
    code, figures = run("trim", "trim_search_only")
    assert code != 0 and not figures


def test_trim_search_takes_no_corner_state():
    # the search's figures stand without the corner's operating point, which
    # the trim bench still needs
    code, figures = run("trim_search", "trim_search_no_state")
    assert code == 0
    assert figures["code"] == 7 and figures["vref_v"] == pytest.approx(1.199, abs=1e-6)
    code, figures = run("trim", "trim_search_no_state")
    assert code != 0 and not figures
    code, figures = run("trim_state", "trim_search_no_state")
    assert code != 0 and not figures



def test_trim_search_garbled_and_missing_fail():
    for case in ("trim_garbled", "trim_wrong_code", "no_such_case"):
        code, figures = run("trim_search", case)
        assert code != 0 and not figures


def test_choose_code_tie_and_order():
    assert measure.choose_code([1.19, 1.21, 1.25]) == 0
    assert measure.choose_code([1.25, 1.21, 1.199]) == 2
    assert measure.choose_code([1.199, 1.21, 1.25]) == 0


def test_code_ideal_extrapolates():
    vrefs = 1.100 + 0.004 * np.arange(16)
    assert measure.code_ideal(vrefs) == pytest.approx(25.0)
    vrefs = 1.300 + 0.004 * np.arange(16)
    assert measure.code_ideal(vrefs) == pytest.approx(-25.0)


def test_code_ideal_refuses_a_falling_sweep():
    with pytest.raises(measure.MeasureError):
        measure.code_ideal(1.23 - 0.004 * np.arange(16))


def test_steps_signed():
    step_max, step_min = measure.steps_mv([1.0, 1.004, 1.002, 1.008])
    assert step_max == pytest.approx(6.0)
    assert step_min == pytest.approx(-2.0)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def test_core_tap_figures():
    code, figures = run("core", "core_tap")
    assert code == 0
    assert figures["tap"] == 7
    assert figures["box_ppm"] == pytest.approx(2e-3 / (1.039 * 165) * 1e6, rel=1e-6)
    assert figures["vcore_max_v"] == pytest.approx(1.040, abs=1e-6)
    assert figures["vcore_min_v"] == pytest.approx(1.038, abs=1e-6)


def test_core_takes_no_corner_state():
    code, figures = run("core", "core_no_state")
    assert code == 0
    assert figures["tap"] == 7


def test_core_dead_power_up_fails():
    # the last temperature's power-up stopped short of the running tap
    code, figures = run("core", "core_dead_point")
    assert code != 0 and not figures


def test_core_missing_fails():
    code, figures = run("core", "tc_parabola")
    assert code != 0 and not figures


# ----------------------------------------------------------------------------
# Temperature, supply rejection, noise and loop
# ----------------------------------------------------------------------------

def test_tc_box():
    code, figures = run("tc", "tc_parabola")
    assert code == 0
    # the 5 C grid misses the 42.5 C peak by 2.5 C
    top = 1.2 - 6.25e-6
    bottom = 1.2 - 6.80625e-3
    assert figures["vref_max_v"] == pytest.approx(top, abs=1e-7)
    assert figures["vref_min_v"] == pytest.approx(bottom, abs=1e-7)
    expected = (top - bottom) / ((top + bottom) / 2 * 165) * 1e6
    assert figures["box_ppm"] == pytest.approx(expected, rel=1e-4)


def test_tc_takes_no_corner_state():
    code, figures = run("tc", "tc_no_state")
    assert code == 0
    assert figures["vref_max_v"] == pytest.approx(1.2 - 6.25e-6, abs=1e-7)


def test_tc_dead_power_up_fails():
    # one temperature's power-up left in the unpowered state at -15 C
    code, figures = run("tc", "tc_dead_point")
    assert code != 0 and not figures


def test_tc_needs_the_full_range():
    with pytest.raises(measure.MeasureError):
        measure.box_ppm([0, 27, 85], [1.2, 1.2, 1.2])


def test_psrr_single_pole():
    code, figures = run("psrr", "psrr_pole")
    assert code == 0
    assert figures["psrr_dc_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["psrr_10k_db"] == pytest.approx(60 + 10 * math.log10(101), abs=0.05)


def test_noise_spot():
    code, figures = run("noise", "noise_flicker")
    assert code == 0
    assert figures["vn_1k_nv"] == pytest.approx(100 * math.sqrt(1.1), rel=1e-3)


def test_noise_low_band_flicker():
    # 1 uV/rtHz at 1 Hz falling as 1/sqrt(f): 1 uV times sqrt(ln 100)
    code, figures = run("noise", "noise_flicker")
    assert code == 0
    assert figures["vn_low_uvrms"] == pytest.approx(math.sqrt(math.log(100)), rel=1e-6)
    assert figures["vn_low_pp_uv"] == pytest.approx(6.6 * math.sqrt(math.log(100)), rel=1e-6)


def test_noise_low_band_white_and_wider_sweep():
    # flat 1 uV/rtHz: 1 uV times sqrt(9.9); points outside the band are left out
    freqs = np.logspace(-2, 2, 81)
    assert measure.low_band_noise(freqs, np.full(81, 1e-6)) == pytest.approx(1e-6 * math.sqrt(9.9), rel=1e-9)


def test_noise_low_band_short_or_missing_fails():
    for case in ("noise_low_short", "noise_low_missing"):
        code, figures = run("noise", case)
        assert code != 0 and not figures


def test_loop_two_pole():
    code, figures = run("loop", "loop_two_pole")
    assert code == 0
    assert figures["ugf_hz"] == pytest.approx(0.9102e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(65.59, abs=0.3)
    assert figures["gm_db"] == pytest.approx(74.0, abs=0.5)


def test_loop_with_wrong_sign_fails():
    freqs = np.logspace(1, 8, 141)
    loop = -1000 / ((1 + 1j * freqs / 1e3) * (1 + 1j * freqs / 2e6))
    with pytest.raises(measure.MeasureError):
        measure.loop_margins(freqs, loop.real, loop.imag)


def test_loop_three_pole_gain_margin():
    freqs = np.logspace(1, 8, 1401)
    loop = 1000 / ((1 + 1j * freqs / 1e3) * (1 + 1j * freqs / 1e6) ** 2)
    margin, ugf, gain_margin = measure.loop_margins(freqs, loop.real, loop.imag)
    # phase reaches -180 where the two 1 MHz poles give 90 degrees, at 1 MHz
    assert gain_margin == pytest.approx(-20 * math.log10(1000 / (1000 * 2)), abs=0.1)
    assert margin < 45


# ----------------------------------------------------------------------------
# Power-up
# ----------------------------------------------------------------------------

def test_ramp_settles():
    code, figures = run("ramp", "ramp_settles")
    assert code == 0
    assert figures["settle_10us_us"] == pytest.approx(5 * math.log(100), abs=0.2)
    assert figures["settle_1ms_us"] == pytest.approx(5 * math.log(100), abs=1.5)
    assert figures["vref_final_v"] == pytest.approx(1.2, abs=1e-4)


def test_ramp_never_settles_prints_run_length():
    code, figures = run("ramp", "ramp_never")
    assert code == 0
    assert figures["settle_1ms_us"] == pytest.approx(100.0, abs=0.01)
    assert figures["vref_final_v"] == pytest.approx(1.15, abs=1e-4)


def test_ramp_dead_core_fails():
    code, figures = run("ramp", "ramp_dead")
    assert code != 0 and not figures


def test_worse_in_both_orders():
    assert measure.worse([1.19, 1.205], 1.2) == 1.19
    assert measure.worse([1.205, 1.19], 1.2) == 1.19


def test_startup_picks_in_both_orders():
    for case in ("startup_currents", "startup_swapped"):
        code, figures = run("startup", case)
        assert code == 0
        assert figures["core_ua"] == pytest.approx(24.0, rel=1e-6)
        assert figures["idle_ua"] == pytest.approx(0.4, rel=1e-6)


def test_supply_takes_the_end():
    code, figures = run("supply", "supply_ramp")
    assert code == 0
    assert figures["idd_ua"] == pytest.approx(45.0, rel=1e-6)


def test_settle_rises_from_below():
    times = np.linspace(0, 20e-6, 2001)
    values = np.where(times < 10e-6, 0.0, 1.2 - 0.1 * np.exp(-(times - 10e-6) / 1e-6))
    # 0.1 e^-t/tau = 0.012 at t = ln(8.33) us
    assert measure.settle_us(times, values, 10e-6, 1.2) == pytest.approx(math.log(0.1 / 0.012), abs=0.02)


def test_loop_loaded_break():
    # the bare two-pole loop, found again through a heavily loaded break
    code, figures = run("loop", "loop_loaded")
    assert code == 0
    assert figures["ugf_hz"] == pytest.approx(0.9102e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(65.59, abs=0.3)


def network_loop(freqs, load, miller):
    runs = network.injections(freqs, load, miller)
    return measure.double_injection(-runs["voltage"]["fb"] / runs["voltage"]["inn"],
                                    -runs["current"]["break"])


def test_loaded_loop_matches_the_loaded_network():
    # 100 pF added afterwards against the network simulated with 100 pF
    freqs = np.logspace(1, 8, 141)
    runs = network.injections(freqs, measure.capacitor(freqs, 10e-12), network.MILLER)
    loaded = measure.loaded_loop(runs, measure.capacitor(freqs, 90e-12))
    direct = network_loop(freqs, measure.capacitor(freqs, 100e-12), network.MILLER)
    assert np.allclose(loaded, direct, rtol=1e-9)
    bare_margin = measure.loop_margins(freqs, *split(network_loop(freqs, measure.capacitor(freqs, 10e-12), network.MILLER)))[0]
    loaded_margin = measure.loop_margins(freqs, *split(loaded))[0]
    assert bare_margin - loaded_margin > 10


def split(loop):
    return loop.real, loop.imag


def expected_margins():
    freqs = np.logspace(1, 8, 141)
    margins = {}
    for name, farads in measure.BARE_LOADS:
        loop = network_loop(freqs, measure.capacitor(freqs, farads), network.MILLER)
        margins[f"pm_{name}_deg"] = measure.loop_margins(freqs, *split(loop))[0]
    return margins


def test_loop_load_range():
    code, figures = run("loop", "loop_network")
    assert code == 0
    expected = expected_margins()
    for name, margin in expected.items():
        assert figures[name] == pytest.approx(margin, abs=0.05)
    assert expected["pm_47p_deg"] - expected["pm_100p_deg"] > 5


def test_loop_raw_missing_fails():
    code, figures = run("loop", "loop_raw_missing")
    assert code != 0 and not figures


def test_loop_raw_garbled_fails():
    code, figures = run("loop", "loop_raw_garbled")
    assert code != 0 and not figures


def test_double_injection_ideal_break():
    loop = np.array([100.0 + 0j, -3 + 4j])
    forward = np.full(2, 1e-12 + 0j)
    assert np.allclose(measure.double_injection(loop, forward), loop, rtol=1e-6)


def test_dead_corner_state_fails():
    # a dead core rejects the supply perfectly, so it must not pass
    code, figures = run("psrr", "psrr_dead_state")
    assert code != 0 and not figures


def test_missing_state_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_state(str(tmp_path / "state.txt"))


# ----------------------------------------------------------------------------
# Core loop
# ----------------------------------------------------------------------------

def test_core_loop_two_pole():
    # 1000 with poles at 1 kHz and 500 kHz: zeta 0.354, so the closed loop
    # peaks by 3.570 dB, and |T| = 1 at 624.8 kHz with 38.76 degrees left
    code, figures = run("core_loop", "core_two_pole")
    assert code == 0
    assert figures["rr_dc"] == pytest.approx(1000, rel=1e-4)
    assert figures["peaking_db"] == pytest.approx(3.570, abs=0.05)
    assert figures["pm_deg"] == pytest.approx(38.76, abs=0.3)
    assert figures["ugf_hz"] == pytest.approx(624.8e3, rel=0.01)


def test_core_loop_below_unity_by_sign():
    # 0.5 of negative feedback gives T/(1 + T) = 1/3, of positive 1/(1 + T) = 2
    code, figures = run("core_loop", "core_low_negative")
    assert code == 0
    assert figures["rr_dc"] == pytest.approx(0.5, rel=1e-4)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert "pm_deg" not in figures
    code, figures = run("core_loop", "core_low_positive")
    assert code == 0
    assert figures["rr_dc"] == pytest.approx(-0.5, rel=1e-4)
    assert figures["peaking_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert "pm_deg" not in figures


def test_core_loop_missing_injection_fails():
    code, figures = run("core_loop", "core_missing")
    assert code != 0 and not figures


def test_core_loop_garbled_fails(tmp_path):
    for name in ("search.txt", "code.txt", "state.txt", "core_voltage.txt"):
        (tmp_path / name).write_text(open(os.path.join(CASES, "core_two_pole", name)).read())
    (tmp_path / "core_current.txt").write_text("1 0.5\n2 0.5\n")
    with pytest.raises(measure.MeasureError):
        measure.bench_core_loop(str(tmp_path))


def test_loop_peaking_refuses_a_reactive_start():
    freqs = np.logspace(0, 6, 61)
    loop = 1j * np.ones(61)
    with pytest.raises(measure.MeasureError):
        measure.loop_peaking(freqs, loop.real, loop.imag)


def test_loop_peaking_takes_the_largest():
    # a resonance of 1/(1 + T) = 4 at one point, away from the ends
    freqs = np.logspace(0, 6, 61)
    loop = np.full(61, -0.2 + 0j)
    loop[30] = -0.75
    rr_dc, peaking = measure.loop_peaking(freqs, loop.real, loop.imag)
    assert rr_dc == pytest.approx(-0.2)
    assert peaking == pytest.approx(20 * math.log10(4), abs=1e-9)


# ----------------------------------------------------------------------------
# Power-up peak
# ----------------------------------------------------------------------------

def test_ramp_peak_in_both_orders():
    code, figures = run("ramp", "ramp_overshoot")
    assert code == 0
    assert figures["peak_10us_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["peak_1ms_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.5, abs=1e-6)
    # 0.3 e^-t/5us falls to 0.012 at 5 ln 25 us
    assert figures["settle_10us_us"] == pytest.approx(5 * math.log(25), abs=0.1)
    code, figures = run("ramp", "ramp_overshoot_slow")
    assert code == 0
    assert figures["peak_10us_v"] == pytest.approx(1.3, abs=1e-6)
    assert figures["peak_1ms_v"] == pytest.approx(1.5, abs=1e-6)
    assert figures["peak_v"] == pytest.approx(1.5, abs=1e-6)


def test_ramp_peak_without_overshoot():
    code, figures = run("ramp", "ramp_settles")
    assert code == 0
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-4)


def test_peak_needs_a_waveform():
    with pytest.raises(measure.MeasureError):
        measure.peak_v([0.0], [1.2])


# ----------------------------------------------------------------------------
# Brown-out
# ----------------------------------------------------------------------------

def test_brownout_settles():
    code, figures = run("brownout", "brownout_settles")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(5 * math.log(100), abs=0.2)
    assert figures["peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["running_v"] == pytest.approx(1.2, abs=1e-6)
    assert figures["dip_vref_v"] < 1e-3
    assert figures["dip_idd_ua"] == pytest.approx(0.0, abs=1e-6)


def test_brownout_never_settles_prints_run_length():
    code, figures = run("brownout", "brownout_never")
    assert code == 0
    assert figures["settle_us"] == pytest.approx(63.0, abs=0.01)


def test_brownout_overshoot():
    code, figures = run("brownout", "brownout_overshoot")
    assert code == 0
    assert figures["peak_v"] == pytest.approx(1.32, abs=1e-6)
    # 0.12 e^-t/4us falls to 0.012 at 4 ln 10 us
    assert figures["settle_us"] == pytest.approx(4 * math.log(10), abs=0.1)


@pytest.mark.parametrize("case", ["brownout_dead", "brownout_no_dip", "brownout_garbled", "no_such_case"])
def test_brownout_refuses(case):
    code, figures = run("brownout", case)
    assert code != 0 and not figures


# ----------------------------------------------------------------------------
# Loads
# ----------------------------------------------------------------------------

def test_load_source_worse():
    # the output stays 0.2 mV low after the source load, so the sink move
    # counts from the first no-load hold
    code, figures = run("load", "load_source_worse")
    assert code == 0
    assert figures["source_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["sink_mv"] == pytest.approx(0.8, abs=1e-6)
    assert figures["regulation_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["noload_v"] == pytest.approx(1.2, abs=1e-9)


def test_load_sink_worse_and_moves_by_magnitude():
    code, figures = run("load", "load_sink_worse")
    assert code == 0
    assert figures["source_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["sink_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["regulation_mv"] == pytest.approx(3.0, abs=1e-6)


def test_load_dead_fails_by_its_distance_from_the_target():
    # the output sits at 0.02 V and falls 10 mV under the 1 mA source load
    code, figures = run("load", "load_dead")
    assert code == 0
    assert figures["noload_v"] == pytest.approx(0.02, abs=1e-9)
    assert figures["source_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["regulation_mv"] == pytest.approx(1180.0, abs=1e-6)


@pytest.mark.parametrize("case", ["load_short", "load_wrong_sign", "load_garbled", "no_such_case"])
def test_load_refuses(case):
    code, figures = run("load", case)
    assert code != 0 and not figures


def test_converter_droop():
    code, figures = run("converter", "converter_droop")
    assert code == 0
    assert figures["bare_error_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["bare_mean_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert figures["bare_worst_mv"] == pytest.approx(0.6, abs=1e-4)
    assert figures["bare_unloaded_v"] == pytest.approx(1.2, abs=1e-9)


def test_converter_worst_in_either_order():
    code, figures = run("converter", "converter_reversed")
    assert code == 0
    assert figures["bare_error_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["bare_worst_mv"] == pytest.approx(0.6, abs=1e-4)


def test_converter_error_above_the_unloaded_output():
    code, figures = run("converter", "converter_rising")
    assert code == 0
    assert figures["bare_error_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["bare_mean_mv"] == pytest.approx(0.3, abs=1e-4)
    assert figures["bare_worst_mv"] == pytest.approx(0.6, abs=1e-4)


@pytest.mark.parametrize("case", ["converter_short", "converter_dead", "converter_garbled", "no_such_case"])
def test_converter_refuses(case):
    code, figures = run("converter", case)
    assert code != 0 and not figures


def test_converter_needs_a_conversion():
    times = np.linspace(0, 80e-6, 801)
    with pytest.raises(measure.MeasureError):
        measure.connect_errors(times, np.full(801, 1.2), np.zeros(801))


# ----------------------------------------------------------------------------
# Trim pins
# ----------------------------------------------------------------------------

def test_trim_open_error_either_side():
    code, figures = run("trim_open", "open_above")
    assert code == 0
    assert figures["error_mv"] == pytest.approx(0.3, abs=1e-6)
    assert figures["vref_open_v"] == pytest.approx(1.2003, abs=1e-9)
    assert figures["vref_driven_v"] == pytest.approx(1.2, abs=1e-9)
    code, figures = run("trim_open", "open_code0")
    assert code == 0
    assert figures["error_mv"] == pytest.approx(32.0, abs=1e-6)


@pytest.mark.parametrize("case", ["open_never_joined", "open_dead", "open_garbled", "no_such_case"])
def test_trim_open_refuses(case):
    code, figures = run("trim_open", case)
    assert code != 0 and not figures


def test_trim_midlevel_low_side_and_rising_current():
    code, figures = run("trim_midlevel", "midlevel_low")
    assert code == 0
    assert figures["range_margin_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["idd_step_ua"] == pytest.approx(2.5, abs=1e-6)
    assert figures["vref_lowest_v"] == pytest.approx(1.1685, abs=1e-9)
    assert figures["vref_highest_v"] == pytest.approx(1.2245, abs=1e-9)
    assert figures["vref_code0_v"] == pytest.approx(1.168, abs=1e-9)
    assert figures["vref_code15_v"] == pytest.approx(1.228, abs=1e-9)
    assert figures["idd_static_ua"] == pytest.approx(44.0, abs=1e-6)
    assert figures["idd_extreme_ua"] == pytest.approx(46.5, abs=1e-6)


def test_trim_midlevel_high_side_and_falling_current():
    code, figures = run("trim_midlevel", "midlevel_high")
    assert code == 0
    assert figures["range_margin_mv"] == pytest.approx(0.2, abs=1e-6)
    assert figures["idd_step_ua"] == pytest.approx(3.0, abs=1e-6)
    assert figures["idd_extreme_ua"] == pytest.approx(41.0, abs=1e-6)


def test_trim_midlevel_railed_output_is_negative():
    code, figures = run("trim_midlevel", "midlevel_railed")
    assert code == 0
    assert figures["range_margin_mv"] == pytest.approx((1.228 - 3.1) * 1e3, abs=1e-6)
    assert figures["idd_step_ua"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case", ["midlevel_short", "midlevel_dead", "midlevel_garbled", "no_such_case"])
def test_trim_midlevel_refuses(case):
    code, figures = run("trim_midlevel", case)
    assert code != 0 and not figures
