# ------------------------------------------------------------------
# test_window.py  Tests of the narrowed window and its spread
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import window  # noqa: E402


# ---------------- comparator trip points ----------------

def test_trip_point_known_answer():
    sweep = np.linspace(0.2, 0.4, 201)
    below = np.where(sweep < 0.2537, 0.7, 0.0)
    above = np.where(sweep < 0.3712, 0.0, 0.7)
    assert window.trip_point(sweep, below, 0.7, "fall") == pytest.approx(0.2537, abs=1e-3)
    assert window.trip_point(sweep, above, 0.7, "rise") == pytest.approx(0.3712, abs=1e-3)


def test_trip_point_wrong_polarity_or_none_fails():
    sweep = np.linspace(0.2, 0.4, 201)
    below = np.where(sweep < 0.25, 0.7, 0.0)
    with pytest.raises(ValueError):
        window.trip_point(sweep, below, 0.7, "rise")
    with pytest.raises(ValueError):
        window.trip_point(sweep, np.zeros_like(sweep), 0.7, "fall")
    chatter = np.where((sweep < 0.25) | ((sweep > 0.3) & (sweep < 0.35)), 0.7, 0.0)
    with pytest.raises(ValueError):
        window.trip_point(sweep, chatter, 0.7, "fall")


# ---------------- narrowed window ----------------

def test_narrowed_window_known_answer():
    # below trips 2 mV above vlo, above 3 mV below vhi, sigmas 4 and 1 mV
    low, high = window.narrowed_window(0.280, 0.380, 0.002, -0.003, 0.004, 0.001)
    assert low == pytest.approx(0.280 + 0.002 + 0.012)
    assert high == pytest.approx(0.380 - 0.003 - 0.003)


def test_narrowed_window_keeps_each_sigma_on_its_own_edge():
    # unequal sigmas in both orders, so a swap of the two edges is seen
    low_a, high_a = window.narrowed_window(0.28, 0.38, 0.0, 0.0, 0.005, 0.001)
    low_b, high_b = window.narrowed_window(0.28, 0.38, 0.0, 0.0, 0.001, 0.005)
    assert (low_a, high_a) == pytest.approx((0.295, 0.377))
    assert (low_b, high_b) == pytest.approx((0.283, 0.365))


def test_narrowed_window_offset_signs():
    # a trip above vlo narrows the window, a trip above vhi widens it
    low, high = window.narrowed_window(0.28, 0.38, -0.004, 0.004, 0.0, 0.0)
    assert low == pytest.approx(0.276)
    assert high == pytest.approx(0.384)


def test_narrowed_window_empty_or_garbled_fails():
    with pytest.raises(ValueError):
        window.narrowed_window(0.28, 0.38, 0.04, -0.04, 0.01, 0.01)
    with pytest.raises(ValueError):
        window.narrowed_window(0.28, None, 0.0, 0.0, 0.001, 0.001)
    with pytest.raises(ValueError):
        window.narrowed_window(0.28, 0.38, "x", 0.0, 0.001, 0.001)
    with pytest.raises(ValueError):
        window.narrowed_window(0.28, 0.38, 0.0, 0.0, -0.001, 0.001)
    with pytest.raises(ValueError):
        window.narrowed_window(0.28, 0.38, float("nan"), 0.0, 0.001, 0.001)


# ---------------- spread over seeds ----------------

def test_spread_known_answer():
    assert window.spread([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    assert window.spread([0.002, -0.002, 0.002, -0.002]) == pytest.approx(0.002 * np.sqrt(4 / 3))


def test_spread_needs_two_numbers():
    with pytest.raises(ValueError):
        window.spread([1.0])
    with pytest.raises(ValueError):
        window.spread(None)
    with pytest.raises(ValueError):
        window.spread(["a", "b"])
