# ------------------------------------------------------------------
# test_equaliser.py  Known-answer tests of the equaliser bench's figures
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import equaliser  # noqa: E402
import measure  # noqa: E402

T = 0.5e-9
PS = 1e-12
RAMP = 10 * PS


def square(rises, width, stop, low=0.0, high=0.7):
    """Pulses of the given width from each rise, 10 ps ramps, on a fine grid."""
    corners, levels = [0.0], [low]
    for rise in rises:
        corners += [rise, rise + RAMP, rise + width, rise + width + RAMP]
        levels += [low, high, high, low]
    corners.append(stop)
    levels.append(low)
    time = np.unique(np.concatenate([corners, np.linspace(0, stop, 20001)]))
    return time, np.interp(time, corners, levels)


def step(edge, stop, falling=True, high=0.7):
    time = np.unique(np.concatenate([[0, edge, edge + RAMP, stop], np.linspace(0, stop, 2001)]))
    start, end = (high, 0.0) if falling else (0.0, high)
    return time, np.interp(time, [0, edge, edge + RAMP, stop], [start, start, end, end])


def phase_edges(cycles, offsets):
    """Rising edges of P0..P7 over cycles, P(k) late by offsets[n][k] in cycle n."""
    offsets = np.broadcast_to(np.asarray(offsets, dtype=float), (cycles, 8))
    return [np.array([n * T + k * T / 8 + offsets[n][k] for n in range(cycles)]) for k in range(8)]


# ---------------- intervals ----------------

def test_cycle_intervals_known():
    # P2 rises 3 ps late in every cycle: P1 to P2 long by 3 ps, P2 to P3 short
    offsets = np.zeros(8)
    offsets[2] = 3 * PS
    starts, intervals = measure.cycle_intervals(phase_edges(6, offsets), T)
    assert starts.size == 5
    np.testing.assert_allclose(starts, np.arange(5) * T, atol=1e-18)
    expected = np.full(8, T / 8)
    expected[1] += 3 * PS
    expected[2] -= 3 * PS
    np.testing.assert_allclose(intervals, np.tile(expected, (5, 1)), atol=1e-18)


def test_cycle_intervals_out_of_order_fails():
    # P3 before P2 in every cycle leaves no complete cycle
    offsets = np.zeros(8)
    offsets[2] = 70 * PS
    with pytest.raises(ValueError):
        measure.cycle_intervals(phase_edges(6, offsets), T)
    with pytest.raises(ValueError):
        measure.cycle_intervals(phase_edges(6, np.zeros(8))[:7], T)


@pytest.mark.parametrize("first, second", [(5, -7), (-7, 5)])
def test_worst_interval_errors_picks_magnitude(first, second):
    errors = np.zeros((2, 8))
    errors[0, 1], errors[0, 4] = first * PS, second * PS
    errors[1, 6] = 2 * PS
    worst = measure.worst_interval_errors(T / 8 + errors, T)
    np.testing.assert_allclose(worst, [7 * PS, 2 * PS], rtol=1e-9)


@pytest.mark.parametrize("intervals", [None, np.zeros((3, 7)), [[np.nan] * 8], [["a"] * 8], np.zeros(8)])
def test_worst_interval_errors_bad_input(intervals):
    with pytest.raises(ValueError):
        measure.worst_interval_errors(intervals, T)


# ---------------- window means ----------------

def test_mean_before_last_cycles():
    starts = np.arange(10) * T
    values = np.arange(10.0)
    # cycles 2, 3 and 4 are the last three to end by 5 T
    assert measure.mean_before(starts, values, 5 * T, T, 3) == pytest.approx(3.0)
    # a stop a little earlier leaves cycle 4 out
    assert measure.mean_before(starts, values, 4.9 * T, T, 3) == pytest.approx(2.0)
    assert measure.mean_before(starts, values[::-1], 5 * T, T, 1) == pytest.approx(5.0)


def test_mean_before_fails():
    starts = np.arange(10) * T
    with pytest.raises(ValueError):
        measure.mean_before(starts, np.arange(10.0), 2 * T, T, 3)
    with pytest.raises(ValueError):
        measure.mean_before(starts, np.arange(9.0), 10 * T, T, 1)
    with pytest.raises(ValueError):
        measure.mean_before(starts, [np.nan] * 10, 10 * T, T, 1)
    with pytest.raises(ValueError):
        measure.mean_before(starts[::-1], np.arange(10.0), 10 * T, T, 1)


# ---------------- settling ----------------

def test_cycles_to_settle_counts_from_release():
    starts = np.arange(12) * T
    worst = np.array([9, 9, 9, 8, 6, 4, 1, 1, 1, 1, 1, 1]) * PS
    # outside 2 ps up to cycle 5, release at cycle 2
    assert measure.cycles_to_settle(starts, worst, 2 * T, 2 * PS) == 4
    assert measure.cycles_to_settle(starts, worst, 2.5 * T, 2 * PS) == 3
    # a wider bound is met earlier
    assert measure.cycles_to_settle(starts, worst, 2 * T, 4.5 * PS) == 3
    assert measure.cycles_to_settle(starts, worst, 2 * T, 10 * PS) == 0


def test_cycles_to_settle_late_excursion():
    starts = np.arange(12) * T
    late = np.array([9, 1, 1, 1, 1, 1, 1, 3, 1, 1, 1, 1]) * PS
    early = np.array([3, 1, 1, 1, 1, 1, 1, 9, 1, 1, 1, 1]) * PS
    assert measure.cycles_to_settle(starts, late, 0, 2 * PS) == 8
    assert measure.cycles_to_settle(starts, early, 0, 2 * PS) == 8
    assert measure.cycles_to_settle(starts, early, 0, 5 * PS) == 8
    assert measure.cycles_to_settle(starts, late, 0, 5 * PS) == 1


def test_cycles_to_settle_unsettled_or_bad():
    starts = np.arange(6) * T
    with pytest.raises(ValueError):
        measure.cycles_to_settle(starts, np.array([1, 1, 1, 1, 1, 3]) * PS, 0, 2 * PS)
    with pytest.raises(ValueError):
        measure.cycles_to_settle(starts, np.ones(6) * PS, 6 * T, 2 * PS)
    with pytest.raises(ValueError):
        measure.cycles_to_settle(starts, np.ones(5) * PS, 0, 2 * PS)
    with pytest.raises(ValueError):
        measure.cycles_to_settle(starts, np.ones(6) * PS, 0, 0)


# ---------------- bench figures ----------------

def bench_record(decay, release_cycle=6.3, gear_cycle=12.3, stop_cycles=30):
    """Waveforms of a settling run: P2 late by 6 ps shrinking by decay a
    cycle from the release, preset and gear steps, a transfer every 2 cycles."""
    stop = stop_cycles * T
    lags = np.array([6 * PS * decay ** max(0, n - int(np.ceil(release_cycle))) for n in range(stop_cycles)])
    offsets = np.zeros((stop_cycles, 8))
    offsets[:, 2] = lags
    data = {}
    grids = []
    for k, edges in enumerate(phase_edges(stop_cycles, offsets)):
        grids.append(square(edges, T / 2, stop))
    time = np.unique(np.concatenate([grid[0] for grid in grids]))
    for k, (grid, volts) in enumerate(grids):
        data[f"v(p{k})"] = np.interp(time, grid, volts)
    # ckp high 50.5 % of the period, ref_fb 2 ps ahead of P4
    grid, volts = square(np.arange(stop_cycles) * T + 0.1 * PS, 0.505 * T, stop)
    data["v(ckp)"] = np.interp(time, grid, volts)
    grid, volts = square(np.arange(stop_cycles) * T + T / 2 - 2 * PS, T / 2, stop)
    data["v(ref_fb)"] = np.interp(time, grid, volts)
    for name, edge in (("v(eq_preset)", release_cycle), ("v(eq_gear)", gear_cycle)):
        grid, volts = step(edge * T, stop)
        data[name] = np.interp(time, grid, volts)
    grid, volts = square(np.arange(1, stop_cycles - 1, 2) * T + 0.2 * T, 0.3 * T, stop)
    data["v(xeq.sx)"] = np.interp(time, grid, volts)
    for name in equaliser.TRIMS:
        data[name] = np.full(time.size, 0.35)
    data["time"] = time
    return data


@pytest.fixture
def short_plan(monkeypatch):
    monkeypatch.setattr(equaliser, "GEAR_FRAMES", 3)
    monkeypatch.setattr(equaliser, "FRAME_CYCLES", 2)
    monkeypatch.setattr(equaliser, "RESIDUAL_FRAMES", 2)
    monkeypatch.setattr(equaliser, "UNTRIMMED_CYCLES", 2)


def test_evaluate_known_record(short_plan):
    figures, trace = equaliser.evaluate(bench_record(0.5), 0.7, T)
    assert figures["untrimmed_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["residual_ps"] < 0.01
    # bound 0.3 ps: 6 ps halves to 0.1875 ps in five cycles after the first
    # cycle past the release at 6.3
    assert figures["settle_cycles"] == 5
    assert figures["gear_updates"] == 3
    assert figures["lock_error_ps"] == pytest.approx(2.0, abs=0.01)
    assert figures["ckp_duty_pct"] == pytest.approx(50.5, abs=0.01)
    assert trace.shape[1] == 1 + 8 + 1 + 8


def test_evaluate_slower_decay_settles_later(short_plan):
    fast, _ = equaliser.evaluate(bench_record(0.5), 0.7, T)
    slow, _ = equaliser.evaluate(bench_record(0.75), 0.7, T)
    assert slow["settle_cycles"] > fast["settle_cycles"]
    assert slow["residual_ps"] > fast["residual_ps"]


def test_evaluate_no_settling_leaves_figure_out(short_plan):
    figures, _ = equaliser.evaluate(bench_record(1.0), 0.7, T)
    assert "settle_cycles" not in figures
    assert figures["residual_ps"] == pytest.approx(6.0, abs=0.01)
    assert figures["untrimmed_ps"] == pytest.approx(6.0, abs=0.01)


def test_evaluate_wrong_gear_count_fails(short_plan, monkeypatch):
    monkeypatch.setattr(equaliser, "GEAR_FRAMES", 4)
    with pytest.raises(ValueError):
        equaliser.evaluate(bench_record(0.5), 0.7, T)


def test_evaluate_missing_release_fails(short_plan):
    data = bench_record(0.5)
    data["v(eq_preset)"] = np.full(data["time"].size, 0.7)
    with pytest.raises(ValueError):
        equaliser.evaluate(data, 0.7, T)


def test_evaluate_lost_phase_fails(short_plan):
    data = bench_record(0.5)
    data["v(p5)"] = np.where(data["time"] > 20 * T, 0.0, data["v(p5)"])
    with pytest.raises(ValueError):
        equaliser.evaluate(data, 0.7, T)


@pytest.mark.parametrize("lead", [2, -3])
def test_lock_error_sign_and_duty(lead):
    stop = 8 * T
    grid, volts = square(np.arange(8) * T + T / 2, T / 2, stop)
    time = grid
    p4 = volts
    grid, volts = square(np.arange(8) * T + T / 2 - lead * PS, T / 2, stop)
    ref_fb = np.interp(time, grid, volts)
    grid, volts = square(np.arange(8) * T + 0.1 * PS, 0.45 * T, stop)
    ckp = np.interp(time, grid, volts)
    data = {"time": time, "v(p4)": p4, "v(ref_fb)": ref_fb, "v(ckp)": ckp}
    error, duty = equaliser.lock_error(data, 0.7, T, 2 * T)
    assert error == pytest.approx(lead * PS, abs=0.01 * PS)
    assert duty == pytest.approx(0.45, abs=1e-4)


def test_lock_error_no_edges_fails():
    time = np.linspace(0, 4 * T, 401)
    flat = np.zeros(time.size)
    with pytest.raises(ValueError):
        equaliser.lock_error({"time": time, "v(p4)": flat, "v(ref_fb)": flat, "v(ckp)": flat}, 0.7, T, 0)
