# ------------------------------------------------------------------
# test_loop.py  Tests of the loop bench's figures and model comparison
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402

T = 500e-12
PS = 1e-12
VDD = 0.7
ICP = 190e-6
CAP = 2.0e-12
HELD = 32
EQUALISER = (loop.ENABLE_CYCLES + HELD) * T
FIRST = loop.ENABLE_CYCLES * T + 0.7 * T     # first detector edge after the enable


# ---------------- synthetic responses ----------------

def response(decay, cycles, start=27 * PS, offset=0.2 * PS, first=40 * PS, ripple=0.0, delay=0):
    """A held release: the first cycle off the decay, then offset + start
    decay^n, with an alternating ripple and delay extra cycles at the start."""
    n = np.arange(cycles - 1 - delay)
    errors = np.concatenate(([first] * (1 + delay), offset + start * decay ** n))
    return errors + ripple * (-1.0) ** np.arange(cycles)


def pumped(errors, gain, vctrl=0.32):
    """vctrl at each reference edge, moved by gain times the error of the cycle before."""
    return vctrl + np.concatenate(([0.0], np.cumsum(gain * errors[:-1])))


def trace(errors, gain=ICP / CAP):
    edges = FIRST + T * np.arange(errors.size)
    return np.column_stack([edges, errors, pumped(errors, gain)])


def modelled(errors, icp=ICP, cap=CAP):
    return {"errors": errors, "icp": icp, "cap": cap, "band": 6, "vctrl": 0.321, "lock": 0.34}


def compared(decay=0.8666, model_decay=0.8486, ripple=0.0, delay=0, model_delay=0, gain=ICP / CAP, **model):
    measured = trace(response(decay, loop.CYCLES["ff"], ripple=ripple, delay=delay), gain)
    return loop.compare(measured, EQUALISER, modelled(response(model_decay, loop.MODEL_CYCLES,
                                                               delay=model_delay), **model), T)


# ---------------- bandwidths ----------------

def test_compare_known_answer():
    found = compared()
    assert found["decay"] == pytest.approx(0.8666, abs=1e-6)
    assert found["model_decay"] == pytest.approx(0.8486, abs=1e-6)
    assert found["bw"] == pytest.approx(measure.bandwidth_3db(0.8666, 1 / T), rel=1e-5)
    assert found["model_bw"] == pytest.approx(measure.bandwidth_3db(0.8486, 1 / T), rel=1e-5)
    spread = 100 * (found["model_bw"] - found["bw"]) / found["bw"]
    assert found["bandwidth"] == pytest.approx(spread, rel=1e-9)
    assert found["agreement"] == max(found["bandwidth"], found["response"])


def test_compare_same_decay_agrees():
    found = compared(model_decay=0.8666)
    assert found["bandwidth"] < 1e-3
    assert found["agreement"] < 1.0


def test_compare_ripple_in_either_phase():
    true = measure.bandwidth_3db(0.867, 1 / T)
    one = compared(decay=0.867, model_decay=0.867, ripple=60e-15)
    other = compared(decay=0.867, model_decay=0.867, ripple=-60e-15)
    assert abs(one["bw"] - other["bw"]) < 0.01 * true
    assert one["bw"] == pytest.approx(true, rel=0.005)
    assert other["bw"] == pytest.approx(true, rel=0.005)
    assert abs(one["agreement"] - other["agreement"]) < 1.0


def test_compare_traces_swapped():
    found = compared()
    swapped = loop.compare(trace(response(0.8486, loop.CYCLES["ff"])), EQUALISER,
                           modelled(response(0.8666, loop.MODEL_CYCLES)), T)
    assert swapped["bw"] == pytest.approx(found["model_bw"], rel=1e-6)
    assert swapped["model_bw"] == pytest.approx(found["bw"], rel=1e-6)
    assert swapped["response"] == pytest.approx(found["response"], rel=1e-3)
    # the spread is taken in percent of the transistor bandwidth, so swapping changes its base
    assert swapped["bandwidth"] == pytest.approx(100 * abs(found["bw"] - found["model_bw"]) / found["model_bw"],
                                                 rel=1e-6)
    assert found["agreement"] > 10 and swapped["agreement"] > 10


@pytest.mark.parametrize("delay, model_delay", [(0, 1), (1, 0)])
def test_compare_shows_a_cycle_of_misalignment(delay, model_delay):
    aligned = compared(model_decay=0.8666)
    shifted = compared(model_decay=0.8666, delay=delay, model_delay=model_delay)
    # a cycle of latency shows in the responses themselves, not only through the fitted decays
    assert aligned["agreement"] < 1.0
    assert shifted["response"] > 20.0
    assert shifted["agreement"] > 20.0


def test_compare_too_short():
    short = trace(response(0.8666, loop.CYCLES["ff"]))
    with pytest.raises(ValueError):
        loop.compare(short, FIRST + 6 * T, modelled(response(0.8486, loop.MODEL_CYCLES)), T)
    with pytest.raises(ValueError):
        loop.compare(short, EQUALISER, modelled(response(0.8486, loop.MODEL_CYCLES)[:HELD - 1]), T)


def test_compare_garbled_fails():
    good = response(0.8666, loop.CYCLES["ff"])
    model = response(0.8486, loop.MODEL_CYCLES)
    broken = good.copy()
    broken[5] = np.nan
    flat = np.full(good.size, 3 * PS)
    growing = 1 * PS * 1.05 ** np.arange(good.size)
    for errors in (broken, flat, growing):
        with pytest.raises(ValueError):
            loop.compare(trace(errors), EQUALISER, modelled(model), T)
    garbled_model = model.copy()
    garbled_model[10] = np.nan
    with pytest.raises(ValueError):
        loop.compare(trace(good), EQUALISER, modelled(garbled_model), T)
    with pytest.raises(ValueError):
        loop.compare(trace(good)[:, :2], EQUALISER, modelled(model), T)


# ---------------- vctrl slope ----------------

def test_vctrl_slope_ratio_known():
    found = compared()
    assert found["slope"] == pytest.approx(ICP / CAP, rel=1e-6)
    assert found["slope_ratio"] == pytest.approx(1.0, rel=1e-6)


def test_vctrl_slope_ratio_factor_two_and_sign():
    ratios = [compared(gain=2 * ICP / CAP)["slope_ratio"], compared(icp=2 * ICP)["slope_ratio"],
              compared(cap=2 * CAP)["slope_ratio"], compared(gain=-ICP / CAP)["slope_ratio"]]
    assert ratios == pytest.approx([2.0, 0.5, 2.0, -1.0], rel=1e-6)
    assert not any(0.98 <= ratio <= 1.02 for ratio in ratios)


def test_vctrl_slope_ratio_bad_model():
    for bad in ({"icp": 0.0}, {"cap": -CAP}, {"icp": float("nan")}):
        with pytest.raises(ValueError):
            compared(**bad)


# ---------------- lock run ----------------

def square(rises, time, high):
    """A clock of 10 ps edges, high for half a period from each rise."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 5 * PS, 0.0), (rise + 5 * PS, high), (rise + T / 2 - 5 * PS, high),
                   (rise + T / 2 + 5 * PS, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def lock_run(errors):
    """Loop deck waveforms whose P4 follows ref_fb by errors, and every phase T/8 apart."""
    cycles = errors.size
    ref = FIRST + T * np.arange(cycles)
    ck = ref - 0.35 * T
    phases = [ref + errors + (k - 4) * T / 8 for k in range(8)]
    stop = ref[-1] + T
    marks = np.concatenate([ck, ref] + phases)
    offsets = (-5 * PS, 0.0, 5 * PS, T / 2 - 5 * PS, T / 2 + 5 * PS)
    time = np.unique(np.concatenate([np.linspace(0, stop, 2001)] + [marks + offset for offset in offsets]))
    time = time[(time >= 0) & (time <= stop)]
    data = {"time": time, "v(ckp)": square(ck, time, VDD), "v(xdll.ref_fb)": square(ref, time, VDD),
            "v(xdll.vctrl)": np.interp(time, ref, pumped(errors, ICP / CAP)),
            "i(vdd_ip)": np.full(time.size, -1e-3),
            "v(inwin)": np.full(time.size, VDD)}
    for name in ("harm", "below", "above"):
        data[f"v({name})"] = np.zeros(time.size)
    for k in range(8):
        data[f"v(p{k})"] = square(phases[k], time, VDD)
    return data


def test_evaluate_known_decay():
    errors = response(0.8666, loop.CYCLES["ff"])
    figures, found = loop.evaluate(lock_run(errors), VDD, T, EQUALISER)
    assert figures["decay_per_cycle"] == pytest.approx(0.8666, abs=1e-4)
    assert figures["bw_mhz"] == pytest.approx(measure.bandwidth_3db(0.8666, 1 / T) / 1e6, abs=0.01)
    assert figures["start_error_ps"] == pytest.approx(40.0, abs=0.01)
    assert figures["locked"] == 1
    assert figures["cycles_run"] == errors.size
    np.testing.assert_allclose(found[:, 1], errors, rtol=0, atol=1e-15)
    np.testing.assert_allclose(found[:, 2], pumped(errors, ICP / CAP), rtol=0, atol=1e-9)


def test_evaluate_factor_two_in_decay():
    slow, _ = loop.evaluate(lock_run(response(0.8666, loop.CYCLES["ff"])), VDD, T, EQUALISER)
    fast, _ = loop.evaluate(lock_run(response(0.8666 ** 2, loop.CYCLES["ff"])), VDD, T, EQUALISER)
    assert 1.8 < fast["bw_mhz"] / slow["bw_mhz"] < 2.3


def test_evaluate_garbled_fails():
    data = lock_run(response(0.8666, loop.CYCLES["ff"]))
    data["v(p4)"] = np.where(np.arange(data["time"].size) == 900, np.nan, data["v(p4)"])
    with pytest.raises(ValueError):
        loop.evaluate(data, VDD, T, EQUALISER)
    flat = lock_run(np.full(loop.CYCLES["ff"], 0.2 * PS))
    with pytest.raises(ValueError):
        loop.evaluate(flat, VDD, T, EQUALISER)
