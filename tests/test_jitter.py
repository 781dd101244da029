# ------------------------------------------------------------------
# test_jitter.py  Known-answer tests of the jitter budget
# ------------------------------------------------------------------
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import jitter  # noqa: E402
import modelfit  # noqa: E402

PS = 1e-12
FC = 1e-15


# ---------------- kick runs ----------------

def test_kick_plan_layout():
    plan = modelfit.kick_plan(10, 4, 3)
    assert plan.clean == [3, 8, 13, 16]
    assert plan.kicked == [4, 5, 6, 7, 9, 10, 11, 12, 14, 15]
    assert plan.cycles == 18
    assert not set(plan.clean) & set(plan.kicked)


@pytest.mark.parametrize("args", [(0, 4, 3), (10, 0, 3), (10, 4, -1), (10, 4, 1.5), (True, 4, 3)])
def test_kick_plan_bad_input(args):
    with pytest.raises(ValueError):
        modelfit.kick_plan(*args)


def test_edge_shifts_against_a_drifting_baseline():
    cycles = np.arange(8)
    base = 100 * PS + 0.5 * PS * cycles
    shift = np.array([0, 0, 0.3, -0.2, 0, 0.7, 0, 0]) * PS
    offsets = base + shift
    offsets[0] = np.nan
    shifts = modelfit.edge_shifts(cycles, offsets, [1, 4, 6], [2, 3, 5])
    np.testing.assert_allclose(shifts, [0.3 * PS, -0.2 * PS, 0.7 * PS], atol=1e-18)


@pytest.mark.parametrize("cycles, offsets, clean, kicked", [
    ([0, 1, 2], [1.0, np.nan, 1.0], [0, 2], [1]),
    ([0, 1, 2], [1.0, 1.0, 1.0], [0], [1]),
    ([0, 1, 2], [1.0, 1.0, 1.0], [0, 2], [3]),
    ([0, 1, 1], [1.0, 1.0, 1.0], [0, 1], [1]),
    ([0, 1], [1.0, 1.0, 1.0], [0, 1], [1]),
])
def test_edge_shifts_bad_input(cycles, offsets, clean, kicked):
    with pytest.raises(ValueError):
        modelfit.edge_shifts(cycles, offsets, clean, kicked)


def test_kick_source_carries_its_charge():
    line = jitter.kick_source_lines("s2p", [100 * PS, 600 * PS], 0.1 * FC)
    assert line.startswith("ikick_s2p 0 s2p pwl(")
    values = re.findall(r"([-\d.e+]+)p ([-\d.e+]+)", line)
    time = np.array([0.0] + [float(t) * PS for t, _ in values])
    current = np.array([0.0] + [float(v) for _, v in values])
    assert np.all(np.diff(time) > 0)
    assert np.trapezoid(current, time) == pytest.approx(0.2 * FC, rel=1e-6)


# ---------------- sensitivity ----------------

def test_kick_sensitivity_sorts_and_scales():
    offsets = np.array([3, 1, 2, 5, 4]) * PS
    shifts = np.array([0.3, 0.1, 0.2, 0.5, 0.4]) * PS
    times, h = modelfit.kick_sensitivity(offsets, shifts, 0.1 * FC)
    np.testing.assert_allclose(times, np.arange(1, 6) * PS)
    np.testing.assert_allclose(h, np.arange(1, 6) * 0.1 * PS / (0.1 * FC))
    _, negative = modelfit.kick_sensitivity(offsets, shifts, -0.1 * FC)
    np.testing.assert_allclose(negative, -h)


@pytest.mark.parametrize("offsets, shifts, charge", [
    ([1, 2, 3, 4, 5], [1, 2, 3, 4], 1.0), ([1, 2, 3, 4, 5], [1, 2, 3, 4, 5], 0.0),
    ([1, 2, 2, 4, 5], [1, 2, 3, 4, 5], 1.0), ([1, 2, 3], [1, 2, 3], 1.0),
    ([1, 2, 3, 4, 5], [1, 2, np.nan, 4, 5], 1.0),
])
def test_kick_sensitivity_bad_input(offsets, shifts, charge):
    with pytest.raises(ValueError):
        modelfit.kick_sensitivity(offsets, shifts, charge)


def test_isf_integrals_of_a_box():
    # a node discharged at a constant 50 uA for 60 ps: every kick in that
    # time moves the edge by q / I, so h = 1 / I over the window
    current, width = 50e-6, 60 * PS
    times = np.linspace(-20 * PS, 80 * PS, 201)
    h = np.where((times >= 0) & (times <= width), 1 / current, 0.0)
    integral, square = modelfit.isf_integrals(times, h)
    assert integral == pytest.approx(width / current, rel=0.01)
    assert square == pytest.approx(width / current ** 2, rel=0.01)
    double, _ = modelfit.isf_integrals(times, 2 * h)
    assert double == pytest.approx(2 * integral)


# ---------------- noise spectra ----------------

def test_flicker_white_recovers_both_parts():
    freq = np.logspace(6, 9, 31)
    flicker, white = 2e-17, 1.4e-23
    a, b = modelfit.flicker_white(freq, flicker / freq + white)
    assert a == pytest.approx(flicker, rel=1e-6)
    assert b == pytest.approx(white, rel=1e-6)
    a, b = modelfit.flicker_white(freq, np.full(freq.size, white))
    assert a == pytest.approx(0.0, abs=1e-30) and b == pytest.approx(white)


@pytest.mark.parametrize("freq, psd", [
    ([1e6, 1e7, 1e8], [1e-23, -1e-23, 1e-23]), ([1e6, 1e7], [1e-23, 1e-23]),
    ([1e7, 1e6, 1e8], [1e-23, 1e-23, 1e-23]), ([1e6, 1e7, 1e8], [1e-23, 1e-23]),
])
def test_flicker_white_bad_input(freq, psd):
    with pytest.raises(ValueError):
        modelfit.flicker_white(freq, psd)


def test_edge_psd_known_answer():
    freq = np.array([1e6, 1e8])
    integral, square = 1.2e6 * PS, 2.4e16 * PS   # s^2/C and s^3/C^2
    psd = modelfit.edge_psd(freq, 2e-17, 1.4e-23, integral, square, 2e9)
    expected = integral ** 2 * 2e-17 / freq + 1.4e-23 * square / 2e9
    np.testing.assert_allclose(psd, expected)
    # the flicker part falls tenfold a decade
    flicker = modelfit.edge_psd(freq, 2e-17, 0.0, integral, square, 2e9)
    assert flicker[0] / flicker[1] == pytest.approx(100)
    with pytest.raises(ValueError):
        modelfit.edge_psd(freq, -2e-17, 1e-23, integral, square, 2e9)


def test_loop_error_gain_is_a_high_pass():
    fref, decay = 2e9, 0.88
    gain = modelfit.loop_error_gain(np.array([1e5, 1e6, fref / 2]), decay, fref)
    assert gain[0] < gain[1] < 1 < gain[2]
    # at f_ref / 2, |1 - z^-1| = 2 and |1 - a z^-1| = 1 + a
    assert gain[2] == pytest.approx((2 / (1 + decay)) ** 2)
    # -3 dB at the loop's bandwidth for the matching first-order low pass
    bandwidth = jitter.measure.bandwidth_3db(decay, fref)
    low = 1 - modelfit.loop_error_gain(np.array([bandwidth]), decay, fref)[0]
    assert gain[1] < 0.01
    assert low < 1
    with pytest.raises(ValueError):
        modelfit.loop_error_gain(np.array([1e6]), 1.2, fref)


def test_rms_jitter_of_a_flat_psd():
    freq = np.logspace(6, 9, 61)
    psd = np.full(freq.size, 1e-30)
    assert modelfit.rms_jitter(freq, psd, 1e6, 1e9) == pytest.approx(math.sqrt(1e-30 * (1e9 - 1e6)), rel=1e-4)
    assert modelfit.rms_jitter(freq, 4 * psd, 1e6, 1e9) == pytest.approx(
        2 * modelfit.rms_jitter(freq, psd, 1e6, 1e9))


def test_rms_jitter_of_flicker():
    freq = np.logspace(6, 9, 301)
    rms = modelfit.rms_jitter(freq, 1e-21 / freq, 1e6, 1e9)
    assert rms == pytest.approx(math.sqrt(1e-21 * math.log(1e3)), rel=1e-3)


@pytest.mark.parametrize("low, high", [(1e5, 1e9), (1e6, 2e9), (1e8, 1e7)])
def test_rms_jitter_outside_the_grid_fails(low, high):
    freq = np.logspace(6, 9, 61)
    with pytest.raises(ValueError):
        modelfit.rms_jitter(freq, np.full(freq.size, 1e-30), low, high)


def test_phase_noise_known_answer():
    # 1 fs^2/Hz at 2 GHz: (2 pi 2e9)^2 1e-30 / 2 = 7.9e-11, -101.0 dBc/Hz
    assert modelfit.phase_noise_dbc(np.array([1e-30]), 2e9)[0] == pytest.approx(-101.02, abs=0.01)
    with pytest.raises(ValueError):
        modelfit.phase_noise_dbc(np.array([0.0]), 2e9)


# ---------------- budget ----------------

def budget_inputs(scale=1.0, white=1.0):
    offsets = np.linspace(-60, 40, 12) * PS
    box = np.where((offsets > -50 * PS) & (offsets < 5 * PS), 1 / 50e-6, 0.0)
    kicks = {"up_direct": (offsets, scale * box), "down_direct": (offsets, scale * box),
             "up_cross": (offsets, 0.1 * scale * box), "down_cross": (offsets, 0.1 * scale * box)}
    freq = np.logspace(6, 9, 31)
    spectra = {"up": (freq, 2e-17 / freq + white * 1.4e-23), "down": (freq, 1e-17 / freq + white * 1.0e-23)}
    return kicks, spectra


def test_budget_scales_with_sensitivity_and_loop():
    grid = np.logspace(6, 9, 301)
    kicks, spectra = budget_inputs()
    _, total, shaped, rms, _ = jitter.budget(kicks, spectra, 0.88, 2e9, grid)
    assert np.all(shaped <= total * 1.2)
    kicks2, _ = budget_inputs(scale=2.0)
    _, _, _, rms2, _ = jitter.budget(kicks2, spectra, 0.88, 2e9, grid)
    assert rms2 == pytest.approx(2 * rms, rel=1e-6)
    # A slower loop suppresses less of the line's flicker noise, and a
    # faster one lifts more of its white noise near f_ref / 2.
    flicker_kicks, flicker = budget_inputs(white=1e-9)
    _, _, _, fast, _ = jitter.budget(flicker_kicks, flicker, 0.88, 2e9, grid)
    _, _, _, slow, _ = jitter.budget(flicker_kicks, flicker, 0.97, 2e9, grid)
    assert slow > fast
    white_kicks, white = budget_inputs()
    for path in white:
        white[path] = (white[path][0], np.full(white[path][0].size, 1.4e-23))
    _, _, _, fast, _ = jitter.budget(white_kicks, white, 0.88, 2e9, grid)
    _, _, _, slow, _ = jitter.budget(white_kicks, white, 0.97, 2e9, grid)
    assert fast > slow


def test_budget_needs_every_source():
    grid = np.logspace(6, 9, 301)
    kicks, spectra = budget_inputs()
    del kicks["up_cross"]
    with pytest.raises(KeyError):
        jitter.budget(kicks, spectra, 0.88, 2e9, grid)
