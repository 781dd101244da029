# ------------------------------------------------------------------
# test_eq_measures.py  Known-answer tests of the equaliser measurements
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9


def clock(period, high, delay, stop, points=4001):
    """Trapezoid clock of 0 to 1 with 10 ps edges, sampled on an uneven grid."""
    corners, levels = [0.0], [0.0]
    start = delay
    while start + high + 10 * PS < stop:
        corners += [start, start + 10 * PS, start + high, start + high + 10 * PS]
        levels += [0, 1, 1, 0]
        start += period
    corners.append(stop)
    levels.append(0)
    time = np.unique(np.concatenate((corners, np.linspace(0, 1, points) ** 1.2 * stop)))
    return time, np.interp(time, corners, levels)


# ---------------- update samples ----------------

def test_update_sample_times_lead_and_end():
    # pulses rise through 0.5 at 1.005, 3.005, 5.005 and 7.005 ns
    time, volts = clock(2 * NS, 0.5 * NS, 1 * NS, 8 * NS)
    times = measure.update_sample_times(time, volts, 0.5, 2 * NS, 50 * PS, 100 * PS, 3)
    np.testing.assert_allclose(times, np.array([2.955, 4.955, 6.955, 8]) * NS, atol=1e-18)


def test_update_sample_times_no_end_inside_margin():
    # the last pulse falls 0.25 ns before the end, inside a 0.3 ns margin
    time, volts = clock(2 * NS, 0.5 * NS, 1 * NS, 7.75 * NS)
    times = measure.update_sample_times(time, volts, 0.5, 0, 50 * PS, 300 * PS, 3)
    np.testing.assert_allclose(times, np.array([0.955, 2.955, 4.955, 6.955]) * NS, atol=1e-18)


def test_update_sample_times_too_few():
    time, volts = clock(2 * NS, 0.5 * NS, 1 * NS, 8 * NS)
    with pytest.raises(ValueError):
        measure.update_sample_times(time, volts, 0.5, 6 * NS, 50 * PS, 100 * PS, 3)
    with pytest.raises(ValueError):
        measure.update_sample_times(time, np.zeros_like(volts), 0.5, 0, 50 * PS, 100 * PS, 1)
    with pytest.raises(ValueError):
        measure.update_sample_times(time, volts, 0.5, 0, 2 * NS, 100 * PS, 1)
    with pytest.raises(ValueError):
        measure.update_sample_times(time[:-1], volts, 0.5, 0, 50 * PS, 100 * PS, 1)


def test_sample_at_interpolates():
    np.testing.assert_allclose(measure.sample_at([0, 1, 2], [0, 10, 30], [0.5, 1.5, 2]),
                               [5, 20, 30])


@pytest.mark.parametrize("times", [[2.5], [-0.1, 1], [], [1.5, 0.5], [np.nan]])
def test_sample_at_bad_times(times):
    with pytest.raises(ValueError):
        measure.sample_at([0, 1, 2], [0, 10, 30], times)


# ---------------- series figures ----------------

def test_least_squares_slope():
    values = 0.35 + 2e-3 * np.arange(6) + 1e-4 * np.array([1, -1, 1, -1, 1, -1])
    expected = 2e-3 - 3e-4 / 17.5
    assert measure.least_squares_slope(values) == pytest.approx(expected, rel=1e-9)
    assert measure.least_squares_slope(values[::-1]) == pytest.approx(-expected, rel=1e-9)


@pytest.mark.parametrize("values", [[1, 2], [], None, [1, np.inf, 3], [[1, 2, 3]]])
def test_least_squares_slope_bad_input(values):
    with pytest.raises(ValueError):
        measure.least_squares_slope(values)


def test_final_step_sign():
    assert measure.final_step([5, 3, 4]) == 1
    assert measure.final_step([5, 4, 3]) == -1
    with pytest.raises(ValueError):
        measure.final_step([5])


def test_worst_magnitude_both_orders():
    assert measure.worst_magnitude([0.2, -0.7, 0.5]) == 0.7
    assert measure.worst_magnitude([0.5, -0.7, 0.2][::-1]) == 0.7
    assert measure.worst_magnitude([0.7, -0.2]) == 0.7
    assert measure.worst_magnitude([-0.2, 0.7]) == 0.7
    for bad in ([], None, [1, np.nan]):
        with pytest.raises(ValueError):
            measure.worst_magnitude(bad)


def test_differential_gain():
    plus = np.array([0.41, 0.43, 0.42])
    minus = np.array([0.31, 0.33, 0.32])
    assert measure.differential_gain(plus, minus, 10) == pytest.approx(0.01)
    assert measure.differential_gain(minus, plus, 10) == pytest.approx(-0.01)
    assert measure.differential_gain(3.0, 1.0, 4) == pytest.approx(0.5)


@pytest.mark.parametrize("plus, minus, stimulus", [
    ([1, 2], [1, 2, 3], 1), ([], [], 1), ([1], [1], 0), ([1], [1], np.nan), (None, [1], 1),
])
def test_differential_gain_bad_input(plus, minus, stimulus):
    with pytest.raises(ValueError):
        measure.differential_gain(plus, minus, stimulus)


def test_common_mode():
    mean = measure.common_mode([[0.40, 0.38], [0.36, 0.34]], 0.35)
    np.testing.assert_allclose(mean, [0.03, 0.01], atol=1e-15)
    for bad in ([], None, [[1, 2], [1]], [[1, 2], [1, np.nan]]):
        with pytest.raises(ValueError):
            measure.common_mode(bad, 0.35)


# ---------------- fits ----------------

@pytest.mark.parametrize("gain, rest, start", [(0.3, 5e-3, 40e-3), (0.05, -8e-3, 20e-3),
                                               (1.6, 2e-3, -30e-3)])
def test_fit_geometric_approach_known(gain, rest, start):
    values = rest + (start - rest) * (1 - gain) ** np.arange(8)
    fitted, level = measure.fit_geometric_approach(values)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert level == pytest.approx(rest, rel=1e-9)


def test_fit_geometric_approach_diverging_has_no_rest():
    values = 1e-3 * 1.2 ** np.arange(6) + 5e-3
    gain, rest = measure.fit_geometric_approach(values)
    assert gain == pytest.approx(-0.2, rel=1e-9)
    assert math.isnan(rest)


@pytest.mark.parametrize("values", [[1, 0.5, 0.25], np.full(6, 0.3), [1, np.nan, 0.3, 0.2], []])
def test_fit_geometric_approach_bad_input(values):
    with pytest.raises(ValueError):
        measure.fit_geometric_approach(values)


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_per_step(sign):
    values = sign * 20e-3 * 0.98 ** np.arange(10)
    assert measure.decay_per_step(values) == pytest.approx(0.02, rel=1e-9)
    assert measure.decay_per_step(values[::-1]) == pytest.approx(1 - 1 / 0.98, rel=1e-9)


@pytest.mark.parametrize("values", [[2, 1, -0.5], [2, 0, 1], [2, 1], [2, np.nan, 1], None])
def test_decay_per_step_bad_input(values):
    with pytest.raises(ValueError):
        measure.decay_per_step(values)


@pytest.mark.parametrize("gain, cycles", [
    (0.5, 40), (1.5, 40), (0.25, 88), (1.0, 8), (0.0, math.inf), (2.0, math.inf),
    (-0.1, math.inf),
])
def test_settle_cycles(gain, cycles):
    assert measure.settle_cycles(gain, 0.05, 8) == cycles


@pytest.mark.parametrize("gain, residual, cycles", [
    (np.nan, 0.05, 8), (0.5, 0, 8), (0.5, 1, 8), (0.5, 0.05, 0), (0.5, 0.05, 2.5),
])
def test_settle_cycles_bad_input(gain, residual, cycles):
    with pytest.raises(ValueError):
        measure.settle_cycles(gain, residual, cycles)


# ---------------- clock phases ----------------

def test_pulse_edges_and_widths():
    time, volts = clock(1 * NS, 0.3 * NS, 0.5 * NS, 4.2 * NS)
    rises, falls = measure.pulse_edges(time, volts, 0.5, 1 * NS)
    np.testing.assert_allclose(rises, np.array([1.505, 2.505, 3.505]) * NS, atol=1e-18)
    np.testing.assert_allclose(falls, np.array([1.805, 2.805, 3.805]) * NS, atol=1e-18)
    np.testing.assert_allclose(measure.pulse_widths(rises, falls), np.full(3, 0.3 * NS),
                               atol=1e-18)

    # low pulses read as the high time of the inverted clock
    rises, falls = measure.pulse_edges(time, 1 - volts, 0.5, 1 * NS)
    np.testing.assert_allclose(measure.pulse_widths(rises, falls), np.full(2, 0.7 * NS),
                               atol=1e-18)


def test_pulse_edges_none_after_start():
    time, volts = clock(1 * NS, 0.3 * NS, 0.5 * NS, 2.2 * NS)
    with pytest.raises(ValueError):
        measure.pulse_edges(time, volts, 0.5, 2 * NS)


def test_pulse_widths_trailing_rise():
    np.testing.assert_array_equal(measure.pulse_widths([1, 4, 7], [2, 6]), [1, 2])


@pytest.mark.parametrize("rises, falls", [
    ([1, 4], [0.5, 2]), ([1, 4], [2, 3]), ([1, 4], [5, 6]), ([1, 4, 7], [2]), ([1], [2, 3]),
    ([4, 1], [2, 5]), ([], []), ([1, 4], [2, np.nan]),
])
def test_pulse_widths_bad_input(rises, falls):
    with pytest.raises(ValueError):
        measure.pulse_widths(rises, falls)


def test_lag_after_latest_reference():
    reference = [0.0, 10.0, 20.0]
    np.testing.assert_array_equal(measure.lag_after([3.0, 12.0, 25.0], reference), [3, 2, 5])
    np.testing.assert_array_equal(measure.lag_after([25.0, 3.0], reference), [5, 3])
    np.testing.assert_array_equal(measure.lag_after([10.0], reference), [10])


@pytest.mark.parametrize("edges, reference", [
    ([-1.0], [0.0, 10.0]), ([0.0], [0.0, 10.0]), ([], [0.0]), ([3.0], []), ([3.0], [10.0, 0.0]),
])
def test_lag_after_bad_input(edges, reference):
    with pytest.raises(ValueError):
        measure.lag_after(edges, reference)


def test_lag_after_skip_early():
    lags = measure.lag_after([-1.0, 3.0, 12.0], [0.0, 10.0], skip_early=True)
    np.testing.assert_array_equal(lags, [3, 2])
    with pytest.raises(ValueError):
        measure.lag_after([-1.0, -2.0], [0.0, 10.0], skip_early=True)
