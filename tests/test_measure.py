# ------------------------------------------------------------------
# test_measure.py  Known-answer tests of the bench measurements
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

T = 500e-12
PS = 1e-12


# ---------------- crossings ----------------

def test_crossings_triangle_exact():
    corners = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    time = np.unique(np.concatenate((corners, np.linspace(0, 1, 37) ** 2 * 4e-9)))
    volts = np.interp(time, corners, [0, 1, 0, 1, 0])
    rise = measure.crossings(time, volts, 0.25, "rise")
    fall = measure.crossings(time, volts, 0.25, "fall")
    np.testing.assert_allclose(rise, [0.25e-9, 2.25e-9], rtol=0, atol=1e-21)
    np.testing.assert_allclose(fall, [1.75e-9, 3.75e-9], rtol=0, atol=1e-21)


def test_crossings_sine_variable_step():
    rng = np.random.default_rng(7)
    time = np.sort(rng.uniform(0, 3e-9, 3000))
    volts = np.sin(2 * np.pi * 1e9 * time)
    rise = measure.crossings(time, volts, 0.5, "rise")
    fall = measure.crossings(time, volts, 0.5, "fall")
    np.testing.assert_allclose(rise, (np.arange(3) + 1 / 12) * 1e-9, rtol=0, atol=1e-14)
    np.testing.assert_allclose(fall, (np.arange(3) + 5 / 12) * 1e-9, rtol=0, atol=1e-14)


def test_crossings_sample_on_level_counts_once():
    rise = measure.crossings([0, 1, 2, 3], [0, 0.5, 0.5, 1], 0.5, "rise")
    np.testing.assert_array_equal(rise, [1.0])


@pytest.mark.parametrize("time, volts, level, edge", [
    ([0, 1, 2], [0, 1, 0], 0.5, "up"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise"),
    ([0, 1, 2], [0, np.nan, 0], 0.5, "rise"),
    ([0, 1, 2], [0, 1], 0.5, "rise"),
    ([0], [0], 0.5, "rise"),
    ([], [], 0.5, "rise"),
    (None, [0, 1], 0.5, "rise"),
    (["a", "b"], [0, 1], 0.5, "rise"),
    ([0, 1, 2], [0, 1, 0], float("nan"), "rise"),
])
def test_crossings_bad_input(time, volts, level, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, volts, level, edge)


# ---------------- edge pairing ----------------

def test_pair_edges_sign_and_ends():
    ref = np.arange(10) * T
    error = np.array([3, -2, 4, 1, -5, 2]) * PS
    fb = ref[2:8] + error
    np.testing.assert_allclose(measure.pair_edges(ref, fb, T), error, rtol=0, atol=1e-24)
    np.testing.assert_array_equal(measure.paired_reference(ref, fb, T), ref[2:8])


def test_pair_edges_early_feedback_first():
    ref = np.arange(1, 6) * T
    fb = np.arange(0, 6) * T - 7 * PS
    np.testing.assert_allclose(measure.pair_edges(ref, fb, T), np.full(5, -7 * PS), atol=1e-24)


@pytest.mark.parametrize("fb", [
    np.delete(np.arange(10) * T + 5 * PS, 4),
    np.sort(np.append(np.arange(10) * T + 5 * PS, 4 * T + 30 * PS)),
    np.array([20 * T]),
    np.array([]),
])
def test_pair_edges_bad_feedback(fb):
    with pytest.raises(ValueError):
        measure.pair_edges(np.arange(10) * T, fb, T)


def test_pair_edges_bad_period():
    with pytest.raises(ValueError):
        measure.pair_edges([0, T], [0, T], 0)


# ---------------- series ----------------

def test_peak_to_peak_and_window():
    assert measure.peak_to_peak([3, -1, 2]) == 4
    np.testing.assert_array_equal(measure.window([1, 2, 3, 4, 5], 2), [4, 5])


@pytest.mark.parametrize("call", [
    lambda: measure.peak_to_peak([1.0]),
    lambda: measure.peak_to_peak([]),
    lambda: measure.peak_to_peak([1, np.inf]),
    lambda: measure.window([1, 2, 3], 4),
    lambda: measure.window([1, 2, 3], 0),
    lambda: measure.window([1, 2, 3], 1.5),
    lambda: measure.window(None, 1),
])
def test_series_bad_input(call):
    with pytest.raises(ValueError):
        call()


# ---------------- phases ----------------

OFFSET = np.arange(8) * T / 8 + np.array([0, 1, -2, 3, 0, -1, 2, -3]) * PS


def phase_edges(cycles, shift=20 * PS, skew=None):
    skew = np.zeros((cycles + 1, 8)) if skew is None else skew
    return [shift + np.arange(cycles + 1) * T + OFFSET[k] + skew[:, k] for k in range(8)]


def test_phase_intervals_known_offsets():
    edges = phase_edges(4)
    edges[6] = edges[6][1:]
    intervals = measure.phase_intervals(edges, T)
    expected = np.diff(np.append(OFFSET, T + OFFSET[0]))
    assert intervals.shape == (3, 8)
    np.testing.assert_allclose(intervals, np.tile(expected, (3, 1)), rtol=0, atol=1e-24)
    assert intervals[0, 7] == pytest.approx(T / 8 + 3 * PS, abs=1e-24)


def test_spacing_error_worst_first_and_last():
    intervals = np.full((3, 8), T / 8) + 1 * PS
    intervals[0, 0] = T / 8 - 4 * PS
    assert measure.spacing_error(intervals, T) == pytest.approx(4 * PS, abs=1e-24)
    intervals = np.full((3, 8), T / 8) - 1 * PS
    intervals[2, 7] = T / 8 + 4 * PS
    assert measure.spacing_error(intervals, T) == pytest.approx(4 * PS, abs=1e-24)


@pytest.mark.parametrize("change", [
    lambda edges: edges.pop(),
    lambda edges: edges.__setitem__(3, np.delete(edges[3], 2)),
    lambda edges: edges.__setitem__(7, edges[7] + T / 4),
    lambda edges: edges.__setitem__(0, edges[0][::-1]),
    lambda edges: edges.__setitem__(2, np.array([])),
])
def test_phase_intervals_bad_edges(change):
    edges = phase_edges(4)
    change(edges)
    with pytest.raises(ValueError):
        measure.phase_intervals(edges, T)


@pytest.mark.parametrize("intervals", [None, np.ones((3, 7)), np.ones(8), np.full((2, 8), np.nan)])
def test_spacing_error_bad_input(intervals):
    with pytest.raises(ValueError):
        measure.spacing_error(intervals, T)


@pytest.mark.parametrize("worst", [0, 7])
def test_phase_jitter_per_phase(worst):
    skew = np.zeros((6, 8))
    skew[:, :] = np.array([0, 0.5, 0, -0.5, 0, 0.5])[:, None] * PS
    skew[:, worst] = np.array([0, 2, -1, 0, 1, 0]) * PS
    ref = np.arange(-1, 8) * T
    per_phase, largest = measure.phase_jitter(phase_edges(5, skew=skew), ref, T)
    expected = np.full(8, 1.0 * PS)
    expected[worst] = 3 * PS
    np.testing.assert_allclose(per_phase, expected, rtol=0, atol=1e-24)
    assert largest == pytest.approx(3 * PS, abs=1e-24)


def test_phase_jitter_bad_reference():
    with pytest.raises(ValueError):
        measure.phase_jitter(phase_edges(5), np.array([0, 2 * T, 3 * T, 5 * T]), T)
    with pytest.raises(ValueError):
        measure.phase_jitter(phase_edges(5), [], T)


# ---------------- power ----------------

def test_average_power_ramp_both_conventions():
    time = np.array([0, 0.3, 1.1, 1.7, 2.0, 3.2, 4.0]) * 1e-9
    drawn = 1e-3 + 1e-3 * time / 4e-9
    expected = 0.7 * (1e-3 + 1e-3 * 2e-9 / 4e-9)
    power = measure.average_power(time, -drawn, 0.7, 0.5e-9, 3.5e-9, convention="ngspice")
    assert power == pytest.approx(expected, rel=1e-12)
    power = measure.average_power(time, drawn, 0.7, 0.5e-9, 3.5e-9, convention="drawn")
    assert power == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("current, start, stop, convention", [
    (1e-3, 0, 1e-9, "ngspice"),
    (-1e-3, 0, 1e-9, "source"),
    (-1e-3, 1e-9, 1e-9, "ngspice"),
    (-1e-3, -1e-9, 1e-9, "ngspice"),
    (-1e-3, 0, 5e-9, "ngspice"),
])
def test_average_power_bad_input(current, start, stop, convention):
    time = np.linspace(0, 2e-9, 5)
    with pytest.raises(ValueError):
        measure.average_power(time, np.full(5, current), 0.7, start, stop, convention=convention)


def test_average_power_needs_convention():
    with pytest.raises(TypeError):
        measure.average_power([0, 1], [-1, -1], 0.7, 0, 1)


# ---------------- loop response ----------------

@pytest.mark.parametrize("a", [0.5, 0.9, 0.99])
def test_bandwidth_3db_half_power(a):
    frequency = measure.bandwidth_3db(a, 2e9)
    z = np.exp(-2j * np.pi * frequency / 2e9)
    gain = abs((1 - a) * z / (1 - a * z)) ** 2
    assert gain == pytest.approx(0.5, abs=1e-12)


def test_bandwidth_3db_small_step_limit():
    assert measure.bandwidth_3db(0.99, 2e9) == pytest.approx(0.01 * 2e9 / (2 * math.pi), rel=0.01)


@pytest.mark.parametrize("a", [0.1, 0, 1, -0.5, float("nan")])
def test_bandwidth_3db_rejects(a):
    with pytest.raises(ValueError):
        measure.bandwidth_3db(a, 2e9)


def test_settled():
    ripple = np.tile([0.4, -0.4], 20) * PS
    assert measure.settled(np.concatenate((np.full(5, 30 * PS), ripple)), 30, 1 * PS, 0.5 * PS)
    assert not measure.settled(ripple + 0.6 * PS, 30, 1 * PS, 0.5 * PS)
    assert not measure.settled(ripple * 3, 30, 1 * PS, 0.5 * PS)
    assert not measure.settled(np.concatenate((np.full(5, 30 * PS), ripple)), 42, 1 * PS, 0.5 * PS)
    with pytest.raises(ValueError):
        measure.settled(ripple, 41, 1 * PS, 0.5 * PS)


# ---------------- fitted decay ----------------

def held_decay(decay, start=35 * PS, offset=0.2 * PS, cycles=32, ripple=0.0):
    """Held response of a first-order loop with an alternating disturbance."""
    n = np.arange(cycles)
    return offset + start * decay ** n + ripple * (-1.0) ** n


def test_step_decay_known_with_offset():
    assert measure.step_decay(held_decay(0.867), 0.3 * PS) == pytest.approx(0.867, abs=1e-6)
    assert measure.step_decay(-held_decay(0.867, offset=-3 * PS), 0.3 * PS) == pytest.approx(0.867, abs=1e-6)


def test_step_decay_ripple_in_either_phase():
    # 60 fs of alternation on a 35 ps step moved a median of step ratios from
    # 43.6 to 46.3 MHz with the ripple's phase alone
    true = measure.bandwidth_3db(0.867, 2e9)
    one = measure.bandwidth_3db(measure.step_decay(held_decay(0.867, ripple=60e-15), 0.3 * PS), 2e9)
    other = measure.bandwidth_3db(measure.step_decay(held_decay(0.867, ripple=-60e-15), 0.3 * PS), 2e9)
    assert abs(one - other) < 0.01 * true
    assert one == pytest.approx(true, rel=0.005)
    assert other == pytest.approx(true, rel=0.005)


def test_step_decay_leaves_out_the_first_cycle():
    errors = np.concatenate(([60 * PS], held_decay(0.85, cycles=31)))
    assert measure.step_decay(errors, 0.3 * PS) == pytest.approx(0.85, abs=1e-6)
    assert measure.step_decay(errors, 0.3 * PS, skip=0) != pytest.approx(0.85, abs=0.01)


def test_step_decay_not_factor_two():
    slow = measure.step_decay(held_decay(0.8), 0.3 * PS)
    fast = measure.step_decay(held_decay(0.64), 0.3 * PS)
    assert slow == pytest.approx(0.8, abs=1e-6)
    assert fast == pytest.approx(0.64, abs=1e-6)


def test_step_decay_too_short():
    assert measure.step_decay(held_decay(0.86, cycles=9), 0.3 * PS) == pytest.approx(0.86, abs=1e-6)
    with pytest.raises(ValueError):
        measure.step_decay(held_decay(0.86, cycles=8), 0.3 * PS)


GARBLED = [
    None, "abc", [], [1.0],
    held_decay(0.86)[:20].tolist() + [float("nan")] + held_decay(0.86)[21:].tolist(),
    1e-12 * 1.05 ** np.arange(32),                               # growing
    np.full(32, 5 * PS),                                         # no step
    np.tile([5 * PS, -5 * PS], 16),                              # alternating, no decay
    5 * PS * np.random.default_rng(3).standard_normal(32),       # noise
    held_decay(0.86, start=0.2 * PS),                            # step below the floor
]


@pytest.mark.parametrize("bad", GARBLED)
def test_step_decay_garbled_fails(bad):
    with pytest.raises(ValueError):
        measure.step_decay(bad, 0.3 * PS)


# ---------------- control slope ----------------

def pumped(errors, gain, leak=0.0, late=True):
    """vctrl read at each reference edge, stepped by gain times each cycle's error."""
    errors = np.asarray(errors)
    steps = gain * errors + leak
    if late:
        return 0.3 + np.concatenate(([0.0], np.cumsum(steps[:-1])))
    return 0.3 + np.cumsum(steps)


def test_control_slope_known():
    errors = held_decay(0.87, start=27 * PS)
    gain = 9.5e7     # V/s, 190 uA on 2 pF
    assert measure.control_slope(errors, pumped(errors, gain, leak=-2e-6)) == pytest.approx(gain, rel=1e-9)


def test_control_slope_factor_two_and_sign():
    errors = held_decay(0.87, start=27 * PS)
    assert measure.control_slope(errors, pumped(errors, 2 * 9.5e7)) == pytest.approx(2 * 9.5e7, rel=1e-9)
    assert measure.control_slope(errors, pumped(errors, -9.5e7)) == pytest.approx(-9.5e7, rel=1e-9)


def test_control_slope_early_errors_pump_before_the_read():
    errors = -held_decay(0.87, start=27 * PS)
    assert measure.control_slope(errors, pumped(errors, 9.5e7, late=False)) == pytest.approx(9.5e7, rel=1e-9)
    # a late cycle whose charge came before the read pairs with the next step, a decay's worth off
    misread = measure.control_slope(-errors, pumped(-errors, 9.5e7, late=False))
    assert misread != pytest.approx(9.5e7, rel=0.05)


@pytest.mark.parametrize("errors, control", [
    (held_decay(0.87), pumped(held_decay(0.87), 9.5e7)[:-1]),
    (np.full(32, 5 * PS), pumped(np.full(32, 5 * PS), 9.5e7)),
    (held_decay(0.87, cycles=5), pumped(held_decay(0.87, cycles=5), 9.5e7)),
    (held_decay(0.87), np.where(np.arange(32) == 7, np.nan, pumped(held_decay(0.87), 9.5e7))),
    (None, None),
])
def test_control_slope_bad_input(errors, control):
    with pytest.raises(ValueError):
        measure.control_slope(errors, control)


# ---------------- mean spacing and insertion delay ----------------

def _intervals(offsets, cycles=4, period=500e-12):
    row = np.full(8, period / 8) + np.asarray(offsets)
    return np.tile(row, (cycles, 1))


def test_mean_spacing_known():
    offsets = [2e-12, -2e-12, 0, 0, 0, 0, 0, 0]
    assert measure.mean_spacing_error(_intervals(offsets), 500e-12) == pytest.approx(2e-12, rel=1e-9)


def test_mean_spacing_worst_first_and_last():
    first = [-3e-12, 1e-12, 1e-12, 1e-12, 0, 0, 0, 0]
    last = [0, 0, 0, 0, 1e-12, 1e-12, 1e-12, -3e-12]
    assert measure.mean_spacing_error(_intervals(first), 500e-12) == pytest.approx(3e-12, rel=1e-9)
    assert measure.mean_spacing_error(_intervals(last), 500e-12) == pytest.approx(3e-12, rel=1e-9)


def test_mean_spacing_averages_cycles():
    data = _intervals([0] * 8, cycles=2)
    data[0, 2] += 4e-12
    data[1, 2] -= 2e-12
    data[0, 3] -= 4e-12
    data[1, 3] += 2e-12
    assert measure.mean_spacing_error(data, 500e-12) == pytest.approx(1e-12, rel=1e-9)


@pytest.mark.parametrize("bad", [None, [], np.zeros((3, 7)), np.full((2, 8), np.nan)])
def test_mean_spacing_bad(bad):
    with pytest.raises(ValueError):
        measure.mean_spacing_error(bad, 500e-12)


def _phases(delay, cycles=6, period=500e-12):
    return [np.arange(cycles) * period + k * period / 8 + delay for k in range(8)]


def test_insertion_known():
    ref = np.arange(-1, 8) * 500e-12
    assert measure.insertion_delay(_phases(38e-12), ref, 500e-12) == pytest.approx(38e-12, rel=1e-9)


def test_insertion_sign():
    ref = np.arange(-1, 8) * 500e-12
    assert measure.insertion_delay(_phases(-20e-12), ref, 500e-12) == pytest.approx(-20e-12, rel=1e-9)


def test_insertion_not_doubled():
    ref = np.arange(-1, 8) * 500e-12
    value = measure.insertion_delay(_phases(30e-12), ref, 500e-12)
    assert value != pytest.approx(60e-12, rel=0.1)


@pytest.mark.parametrize("lists", [None, _phases(1e-12)[:7]])
def test_insertion_bad_lists(lists):
    with pytest.raises(ValueError):
        measure.insertion_delay(lists, np.arange(8) * 500e-12, 500e-12)


def test_insertion_bad_reference():
    with pytest.raises(ValueError):
        measure.insertion_delay(_phases(1e-12), [0.0], 500e-12)


# ---------------- detector errors, flags and drift ----------------

def _clock(time, rises, vdd=0.7, edge=10 * PS, width=T / 2):
    points = np.sort(np.concatenate([rises - edge / 2, rises + edge / 2,
                                     rises + width - edge / 2, rises + width + edge / 2]))
    levels = np.tile([0.0, vdd, vdd, 0.0], rises.size)
    return np.interp(time, points, levels[np.argsort(np.argsort(points))], left=0.0, right=0.0)


def test_detector_errors_late_feedback_positive():
    time = np.arange(0, 20 * T, 1 * PS)
    rises = np.arange(2, 18) * T + 100 * PS
    late = rises + np.linspace(9, 1, rises.size) * PS
    edges, errors = measure.detector_errors(time, _clock(time, rises), _clock(time, late), 0.35, T)
    np.testing.assert_allclose(edges, rises, atol=1e-15)
    np.testing.assert_allclose(errors, np.linspace(9, 1, rises.size) * PS, atol=1e-15)
    _, swapped = measure.detector_errors(time, _clock(time, late), _clock(time, rises), 0.35, T)
    assert np.all(swapped < 0)


def test_detector_errors_flat_feedback_fails():
    time = np.arange(0, 20 * T, 1 * PS)
    with pytest.raises(ValueError):
        measure.detector_errors(time, _clock(time, np.arange(2, 18) * T), np.zeros_like(time), 0.35, T)


def test_flags_held_high_and_low():
    time = np.linspace(0, 10e-9, 1001)
    high = np.full_like(time, 0.7)
    dip = high.copy()
    dip[500:510] = 0.0
    reads = np.array([1e-9, 5.02e-9, 9e-9])
    assert measure.flags_held(time, [high], reads, 0.7, high=True)
    assert not measure.flags_held(time, [high, dip], reads, 0.7, high=True)
    assert measure.flags_held(time, [0.7 - high], reads, 0.7, high=False)
    assert not measure.flags_held(time, [0.7 - dip], reads, 0.7, high=False)


@pytest.mark.parametrize("signals, reads", [
    ([], [1e-9]),
    (None, [1e-9]),
    ([np.zeros(5)], [1e-9]),
    ([np.zeros(1001)], [11e-9]),
    ([np.zeros(1001)], [2e-9, 1e-9]),
])
def test_flags_held_bad_input(signals, reads):
    with pytest.raises(ValueError):
        measure.flags_held(np.linspace(0, 10e-9, 1001), signals, reads, 0.7, high=True)


def test_drift_line_and_ripple():
    ramp = 0.33 + 1e-5 * np.arange(33)
    assert measure.drift(ramp) == pytest.approx(32e-5, rel=1e-9)
    assert measure.drift(-ramp) == pytest.approx(-32e-5, rel=1e-9)
    ripple = 0.33 + 2e-3 * (-1) ** np.arange(32)
    assert abs(measure.drift(ripple)) < 0.4e-3


@pytest.mark.parametrize("bad", [None, [1.0, 2.0], [1.0, np.nan, 2.0], "abc"])
def test_drift_bad_input(bad):
    with pytest.raises(ValueError):
        measure.drift(bad)


# ---------------- loop run figures ----------------

import loop  # noqa: E402


def _lock_record(offset=3 * PS, drift=0.0, harm=False, cycles=96, skew=0.0):
    """A synthetic lock run: P4 decays 0.9 a cycle from 40 ps late onto offset."""
    vdd, step = 0.7, 2 * PS
    time = np.arange(0, cycles * T, step)
    n = np.arange(cycles)
    enabled = n >= 8
    error = np.where(enabled, offset + 40 * PS * 0.9 ** (n - 8), 0.0)
    base = n * T + 30 * PS
    data = {"time": time, "v(ckp)": _clock(time, n * T + 1 * PS, vdd)}
    data["v(xdll.ref_fb)"] = _clock(time, (base + T / 2)[enabled], vdd)
    for k in range(8):
        shift = skew if k == 2 else 0.0
        data[f"v(p{k})"] = _clock(time, (base + k * T / 8 + error + shift)[enabled], vdd)
    settle = np.interp(time, n * T, 0.33 - 0.01 * 0.9 ** np.maximum(n - 8, 0))
    data["v(xdll.vctrl)"] = settle + drift * time / time[-1]
    data["i(vdd_ip)"] = np.full_like(time, -2e-3)
    data["v(inwin)"] = np.full_like(time, vdd)
    data["v(harm)"] = np.full_like(time, vdd if harm else 0.0)
    data["v(below)"] = np.zeros_like(time)
    data["v(above)"] = np.zeros_like(time)
    return data, vdd


def test_loop_evaluate_known_lock():
    data, vdd = _lock_record()
    figures, trace = loop.evaluate(data, vdd, T, 60 * T)
    assert figures["locked"] == 1
    assert figures["spe_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["start_error_ps"] == pytest.approx(43.0, abs=0.05)
    assert figures["decay_per_cycle"] == pytest.approx(0.9, abs=0.002)
    assert figures["spacing_ps"] == pytest.approx(0.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert abs(figures["vctrl_drift_mv"]) < 0.05
    assert trace.shape == (88, 3)
    assert trace[0, 1] == pytest.approx(43 * PS, abs=0.05 * PS)


def test_loop_evaluate_early_feedback_negative():
    data, vdd = _lock_record(offset=-5 * PS)
    figures, _ = loop.evaluate(data, vdd, T, 60 * T)
    assert figures["spe_ps"] == pytest.approx(-5.0, abs=0.05)


@pytest.mark.parametrize("change", [
    {"offset": 9 * PS},
    {"drift": 6e-3},
    {"harm": True},
    {"skew": 20 * PS},
])
def test_loop_evaluate_unlocked(change):
    data, vdd = _lock_record(**change)
    figures, _ = loop.evaluate(data, vdd, T, 60 * T)
    assert figures["locked"] == 0


def test_loop_evaluate_spacing_from_one_phase():
    data, vdd = _lock_record(skew=1.5 * PS)
    figures, _ = loop.evaluate(data, vdd, T, 60 * T)
    assert figures["spacing_ps"] == pytest.approx(1.5, abs=0.01)
    assert figures["locked"] == 1


def test_loop_evaluate_missing_signal():
    data, vdd = _lock_record()
    del data["v(below)"]
    with pytest.raises(KeyError):
        loop.evaluate(data, vdd, T, 60 * T)
