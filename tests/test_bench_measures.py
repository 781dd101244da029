# ------------------------------------------------------------------
# test_bench_measures.py  Known-answer tests of the bench helpers
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PS = 1e-12
T = 500 * PS


def pulse(corners, levels, points=401):
    """Piecewise-linear wave through corners, sampled on an uneven grid."""
    fine = np.linspace(0, 1, points) ** 1.3 * corners[-1]
    time = np.unique(np.concatenate((corners, fine)))
    return time, np.interp(time, corners, levels)


# ---------------- edges ----------------

def test_first_after_picks_next_edge():
    edges = [1.0, 2.0, 3.0]
    assert measure.first_after(edges, 1.0) == 2.0
    assert measure.first_after(edges, 0.5) == 1.0
    assert math.isnan(measure.first_after(edges, 3.0))


@pytest.mark.parametrize("times, start", [
    ([], 0.0), (None, 0.0), ([2.0, 1.0], 0.0), ([1.0, np.nan], 0.0), ([1.0, 2.0], np.nan),
])
def test_first_after_bad_input(times, start):
    with pytest.raises(ValueError):
        measure.first_after(times, start)


def test_window_delays_first_edges():
    launch = [10, 110, 130, 210]
    arrive = [5, 40, 50, 125, 170, 260]
    delays = measure.window_delays(launch, arrive, [(0, 100), (100, 200), (200, 300)])
    np.testing.assert_array_equal(delays, [30, 15, 50])


@pytest.mark.parametrize("launch, arrive, windows", [
    ([10, 110], [40, 190], [(0, 100), (200, 300)]),
    ([10, 110], [40, 205], [(0, 100), (100, 200)]),
    ([10, 110], [40, 105], [(0, 100), (100, 200)]),
    ([10, 110], [40, 150], []),
    ([10, 110], [40, 150], [(100, 100)]),
    ([110, 10], [40, 150], [(0, 100)]),
    ([10, 110], [], [(0, 100)]),
])
def test_window_delays_bad_input(launch, arrive, windows):
    with pytest.raises(ValueError):
        measure.window_delays(launch, arrive, windows)


def test_rise_time_ramp_after_start():
    # a 10 ps ramp, then a 40 ps ramp once start has passed the first
    time, volts = pulse([0, 10, 30, 100, 140, 200, 220, 300],
                        [0, 1, 1, 0, 1, 1, 0, 0])
    assert measure.rise_time(time, volts, 0.2, 0.8, 0) == pytest.approx(6, abs=1e-9)
    assert measure.rise_time(time, volts, 0.2, 0.8, 50) == pytest.approx(24, abs=1e-9)


@pytest.mark.parametrize("low, high, start", [(0.8, 0.2, 0), (0.2, 0.8, 150), (0.2, 1.5, 0)])
def test_rise_time_bad_input(low, high, start):
    time, volts = pulse([0, 100, 140, 300], [0, 0, 1, 1])
    with pytest.raises(ValueError):
        measure.rise_time(time, volts, low, high, start)


def test_runt_count_narrow_and_partial():
    # full pulse, 100 ps runt to vdd, then an excursion to 0.4 V that returns low
    corners = [0, 100, 105, 605, 610, 1000, 1005, 1105, 1110, 1500, 1505, 1510, 2000]
    levels = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0, 0.4, 0, 0]
    time, volts = pulse(np.array(corners) * PS, levels, 4001)
    assert measure.runt_count(time, volts, 1.0, 0, 200 * PS) == 2
    assert measure.runt_count(time, volts, 1.0, 1200 * PS, 200 * PS) == 1
    assert measure.runt_count(time, volts, 1.0, 0, 50 * PS) == 1


@pytest.mark.parametrize("volts, start, width", [
    ([0, 1, 0], 0, 1.0), ([0, np.nan, 0, 1], 0, 1.0), ([0, 1, 0, 1], 5, 1.0), ([0, 1, 0, 1], 0, 0),
])
def test_runt_count_bad_input(volts, start, width):
    with pytest.raises(ValueError):
        measure.runt_count([0, 1, 2, 3], volts, 1.0, start, width)


# ---------------- levels and settling ----------------

def test_logic_level_reads_threshold():
    time, volts = [0, 1, 2, 3], [0, 0.7, 0.7, 0]
    assert measure.logic_level(time, volts, 1.5, 0.7) == 1
    assert measure.logic_level(time, volts, 0.4, 0.7) == 0
    assert measure.logic_level(time, volts, 2.6, 0.7) == 0
    with pytest.raises(ValueError):
        measure.logic_level(time, volts, 3.5, 0.7)
    with pytest.raises(ValueError):
        measure.logic_level(time, volts[:3], 1.5, 0.7)


def test_operating_point_takes_first_sample_by_name():
    wave = {"v(a)": np.array([0.35, 0.1, 0.2]), "v(b)": np.array([0.28, 0.6, 0.7])}
    point = measure.operating_point(wave, {"guess_a": "v(a)", "guess_b": "v(b)"})
    assert point == {"guess_a": 0.35, "guess_b": 0.28}
    swapped = measure.operating_point(wave, {"guess_a": "v(b)", "guess_b": "v(a)"})
    assert swapped == {"guess_a": 0.28, "guess_b": 0.35}


@pytest.mark.parametrize("wave", [{"v(a)": np.array([0.3])},
                                  {"v(a)": np.array([0.3]), "v(b)": np.array([])},
                                  {"v(a)": np.array([0.3]), "v(b)": np.array([np.nan, 0.2])}])
def test_operating_point_missing_or_garbled(wave):
    with pytest.raises(ValueError):
        measure.operating_point(wave, {"guess_a": "v(a)", "guess_b": "v(b)"})


def test_mean_over_ramp_and_step():
    time = np.array([0, 0.3, 1.1, 2.0, 3.2, 4.0]) * 1e-9
    assert measure.mean_over(time, time * 1e9, 1e-9, 3e-9) == pytest.approx(2.0, rel=1e-12)
    assert measure.mean_over(time, -time * 1e9, 0, 4e-9) == pytest.approx(-2.0, rel=1e-12)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (1e-9, 1e-9), (-1e-9, 1e-9), (0, 5e-9)])
def test_mean_over_bad_window(start, stop):
    time = np.linspace(0, 4e-9, 9)
    with pytest.raises(ValueError):
        measure.mean_over(time, np.ones(9), start, stop)


def test_time_all_high_overlap_only():
    # up is high from 10 to 40, dn from 30 to 70, both above 0.5 from 30 to 40
    up = ([0, 9, 11, 39, 41, 100], [0, 0, 1, 1, 0, 0])
    dn = ([0, 29, 31, 69, 71, 100], [0, 0, 1, 1, 0, 0])
    time = np.linspace(0, 100, 1001)
    signals = [np.interp(time, *up), np.interp(time, *dn)]
    assert measure.time_all_high(time, signals, 0.5, 0, 100) == pytest.approx(10, abs=1e-9)
    assert measure.time_all_high(time, signals[::-1], 0.5, 0, 100) == pytest.approx(10, abs=1e-9)
    assert measure.time_all_high(time, signals[:1], 0.5, 0, 100) == pytest.approx(30, abs=1e-9)
    assert measure.time_all_high(time, signals, 0.5, 35, 100) == pytest.approx(5, abs=1e-9)
    assert measure.time_all_high(time, signals, 0.5, 50, 100) == 0


def test_time_all_high_bad_input():
    time = np.linspace(0, 100, 11)
    with pytest.raises(ValueError):
        measure.time_all_high(time, [], 0.5, 0, 100)
    with pytest.raises(ValueError):
        measure.time_all_high(time, [np.ones(10)], 0.5, 0, 100)
    with pytest.raises(ValueError):
        measure.time_all_high(time, [np.ones(11)], 0.5, 0, 120)


def test_settle_time_latest_signal():
    time = np.arange(10.0)
    early = np.array([5, 3, 1.5, 0, 0, 0, 0, 0, 0, 0.0])
    late = np.array([0, 0, 0, 0, 0, 0, -2, 0.5, 0, 0.0])
    assert measure.settle_time(time, [early, late], 1.0) == 7
    assert measure.settle_time(time, [late, early], 1.0) == 7
    assert measure.settle_time(time, [early], 1.0) == 3
    assert measure.settle_time(time, [np.zeros(10)], 1.0) == 0


@pytest.mark.parametrize("signals, band", [
    ([], 1.0), ([np.zeros(9)], 1.0), ([np.full(10, np.nan)], 1.0), ([np.zeros(10)], 0),
])
def test_settle_time_bad_input(signals, band):
    with pytest.raises(ValueError):
        measure.settle_time(np.arange(10.0), signals, band)


def test_step_after_edge_sign_and_delay():
    time = np.linspace(0, 10, 101)
    values = np.where(time < 6, 0.3, 0.32) + 0.001 * time
    edges = [2.0, 5.0, 8.0]
    assert measure.step_after_edge(time, values, edges, 3.0, 2.0) == pytest.approx(0.024, abs=1e-12)
    assert measure.step_after_edge(time, -values, edges, 3.0, 2.0) == pytest.approx(-0.024, abs=1e-12)
    assert measure.step_after_edge(time, values, edges, 3.0, 0.5) == pytest.approx(0.0025, abs=1e-12)


@pytest.mark.parametrize("edges, start, delay", [
    ([2.0, 5.0], 6.0, 1.0), ([2.0, 9.5], 3.0, 1.0), ([], 3.0, 1.0), ([2.0, 5.0], 11.0, 1.0),
    ([2.0, 5.0], 3.0, -1.0),
])
def test_step_after_edge_bad_input(edges, start, delay):
    time = np.linspace(0, 10, 101)
    with pytest.raises(ValueError):
        measure.step_after_edge(time, time, edges, start, delay)


# ---------------- tuning curves ----------------

def test_log_slope_exponential():
    vctrl = np.array([0.28, 0.31, 0.35, 0.38])
    delay = 20 * np.exp(-4.2 * vctrl)
    assert measure.log_slope(vctrl, delay, 0.28) == pytest.approx(-4.2, rel=1e-9)
    assert measure.log_slope(vctrl, delay, 0.38) == pytest.approx(-4.2, rel=1e-9)
    assert measure.log_slope(vctrl, 1 / delay, 0.38) == pytest.approx(4.2, rel=1e-9)


def test_log_slope_uses_nearest_three():
    # ln y = x^2 on the first three points and a wild fourth one
    x = np.array([0.0, 1.0, 2.0, 3.0])
    y = np.exp(np.array([0.0, 1.0, 4.0, 0.0]))
    assert measure.log_slope(x, y, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert measure.log_slope(x, y, 2.0) == pytest.approx(-0.5, abs=1e-9)


@pytest.mark.parametrize("x, y, at", [
    ([0, 1, 2], [1, 0, 1], 1), ([0, 1], [1, 2], 0), ([0, 2, 1], [1, 2, 3], 1),
    ([0, 1, 2], [1, 2, 3], 3), ([0, 1, 2], [1, np.nan, 3], 1),
])
def test_log_slope_bad_input(x, y, at):
    with pytest.raises(ValueError):
        measure.log_slope(x, y, at)


def test_control_at_delay_geometric():
    vctrl = [0.3, 0.4, 0.5]
    delay = [100, 50, 25]
    assert measure.control_at_delay(vctrl, delay, 50) == pytest.approx(0.4)
    assert measure.control_at_delay(vctrl, delay, 50 / math.sqrt(2)) == pytest.approx(0.45)
    assert measure.control_at_delay(vctrl, delay, 20) is None
    assert measure.control_at_delay(vctrl, delay, 120) is None


@pytest.mark.parametrize("delay, target", [([25, 50, 100], 50), ([100, 50, 60], 55), ([100, 50, 25], 0)])
def test_control_at_delay_bad_input(delay, target):
    with pytest.raises(ValueError):
        measure.control_at_delay([0.3, 0.4, 0.5], delay, target)


def test_least_overlap_pct_worst_pair():
    # bands 0 and 1 share 1 of 2 GHz, bands 1 and 2 share 1.5 of 2 GHz
    low = [3.0, 2.0, 1.5]
    high = [5.0, 4.0, 3.5]
    assert measure.least_overlap_pct(low, high) == pytest.approx(50)
    assert measure.least_overlap_pct(low[::-1], high[::-1]) == pytest.approx(50)
    assert measure.least_overlap_pct(low[1:], high[1:]) == pytest.approx(75)
    assert measure.least_overlap_pct([3.0, 1.0], [4.0, 2.5]) == pytest.approx(-50)


@pytest.mark.parametrize("low, high", [([1.0], [2.0]), ([1, 2], [2, 1.5]), ([1, 2], [2, 3, 4]), (None, [1, 2])])
def test_least_overlap_pct_bad_input(low, high):
    with pytest.raises(ValueError):
        measure.least_overlap_pct(low, high)


# ---------------- pump and detector ----------------

def test_worst_mismatch_pct_both_orders():
    up = [200.0, 190.0, 180.0]
    dn = [200.0, 192.0, 180.0]
    assert measure.worst_mismatch_pct(up, dn) == pytest.approx(2 / 191 * 100, rel=1e-9)
    assert measure.worst_mismatch_pct(dn, up) == pytest.approx(2 / 191 * 100, rel=1e-9)
    assert measure.worst_mismatch_pct([190.0, 200.0], [192.0, 201.0]) == pytest.approx(2 / 191 * 100)


@pytest.mark.parametrize("up, dn", [([1.0], [1.0, 2.0]), ([], []), ([1.0], [-1.0]), (None, [1.0])])
def test_worst_mismatch_pct_bad_input(up, dn):
    with pytest.raises(ValueError):
        measure.worst_mismatch_pct(up, dn)


def test_small_offset_gain_linear_and_dead_zone():
    gain = 0.4e-6 / 1e-12
    linear = measure.small_offset_gain_ratio(-2 * gain * 1e-12, 0.0, 2 * gain * 1e-12, 2e-12,
                                             -20 * gain * 1e-12, 20 * gain * 1e-12, 20e-12)
    assert linear == pytest.approx(1.0, rel=1e-9)
    dead_late = measure.small_offset_gain_ratio(-2 * gain * 1e-12, 0.0, 0.2 * gain * 1e-12, 2e-12,
                                                -20 * gain * 1e-12, 20 * gain * 1e-12, 20e-12)
    assert dead_late == pytest.approx(0.1, rel=1e-9)
    dead_early = measure.small_offset_gain_ratio(-0.2 * gain * 1e-12, 0.0, 2 * gain * 1e-12, 2e-12,
                                                 -20 * gain * 1e-12, 20 * gain * 1e-12, 20e-12)
    assert dead_early == pytest.approx(0.1, rel=1e-9)


def test_small_offset_gain_offset_cancels():
    ratio = measure.small_offset_gain_ratio(-0.6e-6, 0.2e-6, 1.0e-6, 2e-12, -7.8e-6, 8.2e-6, 20e-12)
    assert ratio == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("args", [
    (1e-6, 0.0, -1e-6, 2e-12, 8e-6, -8e-6, 20e-12),
    (-1e-6, 0.0, 1e-6, 20e-12, -8e-6, 8e-6, 2e-12),
    (-1e-6, float("nan"), 1e-6, 2e-12, -8e-6, 8e-6, 20e-12),
    (-1e-6, 0.0, 1e-6, 0.0, -8e-6, 8e-6, 20e-12),
])
def test_small_offset_gain_bad_input(args):
    with pytest.raises(ValueError):
        measure.small_offset_gain_ratio(*args)


def test_flag_errors_counts_each_miss():
    expected = {"below_lo": 1, "above_lo": 0, "below_hi": 0, "above_hi": 1}
    assert measure.flag_errors(dict(expected), expected) == 0
    swapped = {"below_lo": 0, "above_lo": 1, "below_hi": 0, "above_hi": 1}
    assert measure.flag_errors(swapped, expected) == 2


@pytest.mark.parametrize("observed", [None, {}, {"below_lo": 1}, {"below_lo": 1, "above_lo": 2},
                                      {"below_lo": 1, "above_lo": 0, "extra": 0}])
def test_flag_errors_bad_input(observed):
    with pytest.raises(ValueError):
        measure.flag_errors(observed, {"below_lo": 1, "above_lo": 0})


# ---------------- clock period and duty ----------------

def test_period_and_duty_known():
    rises = np.arange(6) * 2e-9
    period, duty = measure.period_and_duty(rises, rises + 0.8e-9)
    assert period == pytest.approx(2e-9, rel=1e-12)
    assert duty == pytest.approx(40.0, rel=1e-9)
    period, duty = measure.period_and_duty(rises, (rises + 1.2e-9)[:-1])
    assert duty == pytest.approx(60.0, rel=1e-9)


@pytest.mark.parametrize("rises, falls", [
    ([0.0], [0.5]),
    ([0.0, 2.0, 4.0], [2.5, 4.5]),
    ([0.0, 2.0, 4.0], [0.5]),
    ([0.0, 2.0], [1.0, 3.0, 5.0]),
])
def test_period_and_duty_bad_input(rises, falls):
    with pytest.raises(ValueError):
        measure.period_and_duty(rises, falls)


# ---------------- band table ----------------

def _bands():
    control = np.array([0.28, 0.313, 0.346, 0.38])
    scale = np.array([[1.0], [1.3], [1.7]])
    return control, scale * 60.0 * np.exp(-4.0 * (control - 0.28))


def test_line_gains_per_band():
    control, delays = _bands()
    gains = measure.line_gains(control, delays, 0.28, 0.38)
    np.testing.assert_allclose(gains, np.full((3, 2), 4.0), rtol=1e-6)


def test_line_gains_bad_input():
    with pytest.raises(ValueError):
        measure.line_gains([0.28, 0.38, 0.4], [1.0, 2.0, 3.0], 0.28, 0.38)


def test_nearest_band_picks_centre():
    control, delays = _bands()
    target = 60.0 * 1.3 * np.exp(-4.0 * 0.05)
    band, value = measure.nearest_band(control, delays, target, 0.33)
    assert band == 1
    assert value == pytest.approx(0.33, abs=1e-9)
    band, _ = measure.nearest_band(control, delays[::-1], target, 0.33)
    assert band == 1


def test_nearest_band_none_fails():
    control, delays = _bands()
    with pytest.raises(ValueError):
        measure.nearest_band(control, delays, 10.0, 0.33)
    with pytest.raises(ValueError):
        measure.nearest_band(control, delays, 500.0, 0.33)


def test_trim_figures_known():
    figures = measure.trim_figures([250.0, 268.0, 252.0, 248.0, 226.0], 10.0)
    assert figures == {"slope": pytest.approx(0.2), "slow": pytest.approx(18.0), "fast": pytest.approx(24.0)}


@pytest.mark.parametrize("delays, step", [([1.0, 2.0, 3.0, 4.0], 1.0), ([1.0] * 6, 1.0), ([1.0] * 5, 0.0)])
def test_trim_figures_bad_input(delays, step):
    with pytest.raises(ValueError):
        measure.trim_figures(delays, step)


# ---------------- release timing and first step ----------------

def test_time_to_next_phase():
    period = 500e-12
    assert measure.time_to_next(7.25 * period, 0.5 * period, period) == pytest.approx(0.25 * period)
    assert measure.time_to_next(7.75 * period, 0.5 * period, period) == pytest.approx(0.75 * period)
    assert measure.time_to_next(7.5 * period, 0.5 * period, period) == pytest.approx(period)


def test_step_ratio_size_and_sign():
    gain = 200e-6 / 2e-12
    assert measure.step_ratio(4.3e-3, 43e-12, gain) == pytest.approx(1.0)
    assert measure.step_ratio(8.6e-3, 43e-12, gain) == pytest.approx(2.0)
    assert measure.step_ratio(-4.3e-3, 43e-12, gain) == pytest.approx(-1.0)
    assert measure.step_ratio(-4.3e-3, -43e-12, gain) == pytest.approx(1.0)


@pytest.mark.parametrize("args", [(1e-3, 0.0, 1e8), (1e-3, 1e-12, 0.0), (float("nan"), 1e-12, 1e8)])
def test_step_ratio_bad_input(args):
    with pytest.raises(ValueError):
        measure.step_ratio(*args)
