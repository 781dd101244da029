# ------------------------------------------------------------------
# test_equaliser.py  Known-answer tests of the equaliser bench figures
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import equaliser  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

T = 500e-12
PS = 1e-12
EDGE = 10 * PS
VDD = 0.7


# ---------------- synthetic phases ----------------

def phase_rises(shifts):
    """Rising edges of P0..P7 over cycles, shifts (cycles x 8) moving each edge off k T/8."""
    cycles = shifts.shape[0]
    return [np.array([n * T + k * T / 8 + 100 * PS + shifts[n, k] for n in range(cycles)])
            for k in range(8)]


def pulses(starts, width, stop):
    """0 to VDD pulses of the given width with 10 ps edges, rising through VDD/2 at each start."""
    corners, levels = [0.0], [0.0]
    for start in starts:
        corners += [start - EDGE / 2, start + EDGE / 2, start + width - EDGE / 2, start + width + EDGE / 2]
        levels += [0, VDD, VDD, 0]
    return np.array(corners + [stop]), np.array(levels + [0])


def record(shifts, transfers=(), late=0.0):
    """Phases, sx pulses two periods long and ref_fb leading P4 by late, on
    one time grid as read_wrdata gives them, with the trims at VDD/2."""
    stop = (shifts.shape[0] + 1) * T
    rises = phase_rises(shifts)
    waves = {f"v(p{k})": pulses(rises[k], T / 2, stop) for k in range(8)}
    waves["v(xeq.sx)"] = pulses(transfers, 2 * T - 60 * PS, stop)
    waves["v(ref_fb)"] = pulses(rises[4] - late, T / 2, stop)
    grid = np.unique(np.concatenate([corners for corners, _ in waves.values()] +
                                    [np.linspace(0, stop, 20 * shifts.shape[0])]))
    data = {name: np.interp(grid, corners, levels) for name, (corners, levels) in waves.items()}
    for name in equaliser.TRIMS:
        data[f"v({name})"] = np.full(grid.size, VDD / 2)
    data["time"] = grid
    return data


# ---------------- cycle spans and worst errors ----------------

def test_spans_and_worst_errors_known():
    shifts = np.zeros((4, 8))
    shifts[:, 2] = [3 * PS, -2 * PS, 0.5 * PS, 0]
    edges = phase_rises(shifts)
    spans = measure.phase_cycle_spans(edges, T)
    intervals = measure.phase_intervals(edges, T)
    np.testing.assert_allclose(spans[:, 0], np.arange(3) * T + 100 * PS, atol=1e-18)
    np.testing.assert_allclose(spans[:, 1] - spans[:, 0], T, atol=1e-18)
    np.testing.assert_allclose(intervals[:, 1] - T / 8, [3 * PS, -2 * PS, 0.5 * PS], atol=1e-18)
    np.testing.assert_allclose(measure.cycle_worst_errors(intervals, T), [3 * PS, 2 * PS, 0.5 * PS], atol=1e-18)


@pytest.mark.parametrize("first, second", [(4, -6), (-6, 4), (6, -4), (-4, 6)])
def test_worst_error_either_sign_and_order(first, second):
    intervals = np.full((1, 8), T / 8)
    intervals[0, 1] += first * PS
    intervals[0, 6] += second * PS
    assert measure.cycle_worst_errors(intervals, T)[0] == pytest.approx(6 * PS, abs=1e-18)


@pytest.mark.parametrize("intervals", [None, np.ones((3, 7)), np.ones(8), np.full((2, 8), np.nan), [["a"] * 8]])
def test_worst_errors_bad_input(intervals):
    with pytest.raises(ValueError):
        measure.cycle_worst_errors(intervals, T)


# ---------------- selected cycles ----------------

def test_cycles_inside_and_mean_error():
    spans = np.array([[0, 1], [1, 2], [2, 3], [3, 4]]) * T
    mask = measure.cycles_inside(spans, 1 * T, 3 * T)
    assert mask.tolist() == [False, True, True, False]
    intervals = np.full((4, 8), T / 8)
    intervals[:, 3] += np.array([9, 1, 3, 9]) * PS
    intervals[:, 7] -= np.array([9, 1, 3, 9]) * PS
    assert measure.worst_mean_error(intervals, T, mask, 2) == pytest.approx(2 * PS, abs=1e-18)
    with pytest.raises(ValueError):
        measure.worst_mean_error(intervals, T, mask, 3)
    with pytest.raises(ValueError):
        measure.worst_mean_error(intervals, T, mask[:3], 1)
    with pytest.raises(ValueError):
        measure.cycles_inside(spans[:, :1], 0, T)


# ---------------- settling ----------------

def settle_case(worst_ps, release):
    spans = np.column_stack([np.arange(len(worst_ps)), np.arange(1, len(worst_ps) + 1)]) * T
    return measure.cycles_to_settle(spans, np.array(worst_ps) * PS, release, 1 * PS, T)


def test_settle_counts_from_release_to_last_excursion():
    # the last cycle above 1 ps closes at 6 T, 4.6 periods after the release
    assert settle_case([9, 9, 5, 0.5, 2, 3, 0.8, 0.2, 0.9], 1.4 * T) == 5
    assert settle_case([9, 9, 5, 0.5, 2, 3, 0.8, 0.2, 0.9], 0.4 * T) == 6


def test_settle_ignores_cycles_before_release_and_is_zero_when_inside():
    assert settle_case([9, 9, 0.5, 0.4, 0.3], 2 * T) == 0


def test_settle_none_when_the_record_ends_outside():
    assert settle_case([9, 0.5, 0.4, 0.3, 1.2], 0) is None


@pytest.mark.parametrize("worst, release", [([9, np.nan, 0.5], 0), ([9, 0.5], 5 * T), ([], 0)])
def test_settle_bad_input(worst, release):
    with pytest.raises(ValueError):
        settle_case(worst, release)


def test_follows_pulse():
    rises, falls = np.array([1.0, 5.0]), np.array([2.0, 6.0])
    assert measure.follows_pulse(2.3, rises, falls, 0.5)
    assert not measure.follows_pulse(2.6, rises, falls, 0.5)
    assert not measure.follows_pulse(1.5, rises, falls, 0.5)
    assert not measure.follows_pulse(0.5, rises, falls, 0.5)
    assert not measure.follows_pulse(5.2, np.array([1.0, 5.0, 5.1]), np.array([2.0, 5.05, 6.0]), 0.5)
    with pytest.raises(ValueError):
        measure.follows_pulse(2.3, rises, [], 0.5)


# ---------------- run plan and lock reading ----------------

def test_run_plan_after_a_transfer():
    plan = equaliser.run_plan(np.array([5.07e-9, 13.07e-9]), T)
    frame = equaliser.FRAME_CYCLES * T
    assert plan["release"] == pytest.approx(13.07e-9 + equaliser.RELEASE_LAG * T, abs=1e-18)
    assert plan["gear"] - plan["release"] == pytest.approx(equaliser.GEAR_FRAMES * frame, abs=1e-18)
    assert plan["stop"] - plan["gear"] == pytest.approx(equaliser.TRACK_FRAMES * frame, abs=1e-18)
    with pytest.raises(spicerun.SimulationError):
        equaliser.run_plan(np.array([]), T)


@pytest.mark.parametrize("late", [3 * PS, -2 * PS])
def test_read_error_sign(late):
    data = record(np.zeros((12, 8)), late=late)
    assert equaliser.read_error(data, VDD, T, 12 * T) == pytest.approx(late, abs=1e-15)


def test_read_error_too_few_edges():
    data = record(np.zeros((12, 8)))
    with pytest.raises(spicerun.SimulationError):
        equaliser.read_error(data, VDD, T, 40 * T)


# ---------------- whole evaluation ----------------

def decaying_case(release_cycle=6.25, decay=0.5, kick=None):
    """Transfers every frame from 4.1 T, P2 rising 6 ps late until the
    second one, then decay times as late every cycle; kick, a (cycle, late)
    pair, sets one cycle apart."""
    frame = equaliser.FRAME_CYCLES * T
    release = release_cycle * T
    gear = release + equaliser.GEAR_FRAMES * frame
    stop = gear + equaliser.TRACK_FRAMES * frame
    cycles = int(stop / T) + 3
    shifts = np.zeros((cycles, 8))
    shifts[:, 2] = 6 * PS * np.minimum(1.0, decay ** (np.arange(cycles) - 19.0))
    if kick:
        shifts[kick[0], 2] = kick[1]
    transfers = np.arange(4 * T + 50 * PS, cycles * T, frame)
    plan = {"release": release, "gear": gear, "stop": stop, "frame": frame}
    return record(shifts, transfers=transfers), plan


def test_evaluate_known_figures():
    data, plan = decaying_case()
    figures, trace, trims = equaliser.evaluate(data, VDD, T, plan)
    assert figures["untrimmed_ps"] == pytest.approx(6.0, abs=1e-3)
    assert figures["residual_ps"] == pytest.approx(0.0, abs=1e-3)
    # cycle 23 is the last above 0.3 ps (6 ps halved four times) and closes
    # at 24.2 T, 17.95 periods after the release
    assert figures["settle_cycles"] == 18
    assert figures["updates"] == 10
    assert figures["lock_error_ps"] == pytest.approx(0.0, abs=1e-3)
    assert trace.shape[1] == 10
    assert trims.shape == (11, 1 + len(equaliser.TRIMS))


def test_evaluate_no_settling_when_held():
    data, plan = decaying_case(decay=1.0)
    figures, _, _ = equaliser.evaluate(data, VDD, T, plan)
    assert figures["settle_cycles"] == 161
    assert figures["residual_ps"] == pytest.approx(6.0, abs=1e-3)


def test_evaluate_no_settling_when_the_last_cycle_is_out():
    # cycle 165 is the last to close before the stop
    data, plan = decaying_case(kick=(165, 3 * PS))
    figures, _, _ = equaliser.evaluate(data, VDD, T, plan)
    assert figures["settle_cycles"] == 161
    assert figures["worst_last_ps"] == pytest.approx(3.0, abs=1e-3)


def test_evaluate_fails_when_the_release_does_not_follow_a_transfer():
    data, plan = decaying_case(release_cycle=10.0)
    with pytest.raises(spicerun.SimulationError):
        equaliser.evaluate(data, VDD, T, plan)


def test_evaluate_garbled_phase():
    data, plan = decaying_case()
    data["v(p3)"] = np.zeros_like(data["v(p3)"])
    with pytest.raises(ValueError):
        equaliser.evaluate(data, VDD, T, plan)
