# ------------------------------------------------------------------
# test_detector.py  Tests of the detector bench's arithmetic
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import detector  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 500e-12
VDD = 0.7


# ---------------- synthetic waveforms ----------------

def pulse_train(time, rises, width, high):
    values = np.zeros_like(time)
    for rise in rises:
        values[(time >= rise) & (time < rise + width)] = high
    return values


def bench_record(skews, up_ua, dn_ua, overlap):
    """ref, fb and pump current of a linear detector over the segments of a run."""
    per_segment = detector.SETTLE_CYCLES + detector.MEASURE_CYCLES
    time = np.arange(0.0, detector.FIRST + (len(skews) * per_segment + 1) * PERIOD, 0.05e-12)
    refs, fbs = [], []
    for k, skew in enumerate(skews):
        for c in range(per_segment):
            rise = detector.FIRST + (k * per_segment + c) * PERIOD
            refs.append(rise)
            fbs.append(rise + skew)
    current = np.zeros_like(time)
    for ref, fb in zip(refs, fbs):
        first, last = min(ref, fb), max(ref, fb)
        up_end = last + overlap
        current += pulse_train(time, [ref], up_end - ref, up_ua * 1e-6)
        current -= pulse_train(time, [fb], up_end - fb, dn_ua * 1e-6)
    return {"time": time, "icp": current,
            "v(ref)": pulse_train(time, refs, PERIOD / 2, VDD),
            "v(fb)": pulse_train(time, fbs, PERIOD / 2, VDD)}


# ---------------- mean current a cycle ----------------

def test_cycle_current_known_charge():
    time = np.arange(0.0, 3e-9, 0.1e-12)
    current = pulse_train(time, [0.5e-9 + n * PERIOD for n in range(4)], 50e-12, 100e-6)
    # 5 fC a cycle over 500 ps
    assert detector.cycle_current(time, current, 0.4e-9, PERIOD, 4) == pytest.approx(10e-6, rel=1e-3)
    assert detector.cycle_current(time, current, 0.4e-9, PERIOD, 2) == pytest.approx(10e-6, rel=1e-3)


def test_cycle_current_rejects_bad_input():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        detector.cycle_current(time, np.zeros_like(time), 0.0, PERIOD, 3)   # past the record
    with pytest.raises(ValueError):
        detector.cycle_current(time, np.zeros_like(time), 0.0, PERIOD, 0)
    with pytest.raises(ValueError):
        detector.cycle_current(time, np.full_like(time, np.nan), 0.0, PERIOD, 1)


# ---------------- zero crossing ----------------

def test_zero_skew_known_answer_both_orders():
    skews = np.array([-3e-12, -1e-12, 1e-12, 4e-12])
    currents = 0.4e-6 / 1e-12 * (skews - 2e-12)
    assert detector.zero_skew(skews, currents) == pytest.approx(2e-12, abs=1e-16)
    assert detector.zero_skew(skews[::-1], currents[::-1]) == pytest.approx(2e-12, abs=1e-16)


def test_zero_skew_unequal_slopes():
    # up and dn of 200 and 100 uA-equivalent slopes around a crossing at -1 ps
    skews = np.array([-2e-12, 0.5e-12])
    currents = np.array([-0.2e-6, 0.3e-6])
    assert detector.zero_skew(skews, currents) == pytest.approx(-1.0e-12, abs=1e-16)
    assert detector.zero_skew([0.5e-12, -2e-12], [0.3e-6, -0.2e-6]) == pytest.approx(-1.0e-12, abs=1e-16)


def test_zero_skew_never_crossing_fails():
    with pytest.raises(ValueError, match="never crosses"):
        detector.zero_skew([-3e-12, 3e-12], [0.1e-6, 2e-6])
    with pytest.raises(ValueError, match="never crosses"):
        detector.zero_skew([-3e-12, 3e-12], [-2e-6, -0.1e-6])


def test_zero_skew_swapped_sign_fails():
    with pytest.raises(ValueError, match="rise"):
        detector.zero_skew([-3e-12, 3e-12], [1e-6, -1e-6])


def test_zero_skew_garbled_input_fails():
    with pytest.raises(ValueError):
        detector.zero_skew([-3e-12, 3e-12], [-1e-6])
    with pytest.raises(ValueError):
        detector.zero_skew([-3e-12, np.nan], [-1e-6, 1e-6])
    with pytest.raises(ValueError):
        detector.zero_skew([1e-12, 1e-12], [-1e-6, 1e-6])
    with pytest.raises(ValueError):
        detector.zero_skew(None, [1e-6, 2e-6])


def test_estimate_skew_extrapolates():
    skews = [-3e-12, 3e-12]
    currents = [0.4e-6 / 1e-12 * (s - 10e-12) for s in skews]
    assert detector.estimate_skew(skews, currents) == pytest.approx(10e-12, abs=1e-15)
    with pytest.raises(ValueError):
        detector.estimate_skew(skews, currents[::-1])


# ---------------- segments of a run ----------------

def test_segment_figures_linear_detector():
    skews = [-3e-12, 3e-12]
    data = bench_record(skews, 200.0, 200.0, 25e-12)
    found_skews, currents = detector.segment_figures(data, VDD, PERIOD, 2)
    assert found_skews == pytest.approx(skews, abs=0.1e-12)
    # 200 uA for 3 ps a cycle of 500 ps
    assert currents == pytest.approx([-1.2e-6, 1.2e-6], rel=0.05)
    assert detector.zero_skew(found_skews, currents) == pytest.approx(0.0, abs=0.1e-12)


def test_segment_figures_weak_up_moves_the_zero():
    # up 10 % weak against 25 ps of overlap: fb late by 2.5 ps at equilibrium
    data = bench_record([-1e-12, 5e-12], 180.0, 200.0, 25e-12)
    skews, currents = detector.segment_figures(data, VDD, PERIOD, 2)
    assert detector.zero_skew(skews, currents) == pytest.approx(25e-12 * 20 / 180, abs=0.15e-12)


def test_segment_figures_swapped_inputs_flip_the_sign():
    data = bench_record([-1e-12, 5e-12], 180.0, 200.0, 25e-12)
    swapped = dict(data, **{"v(ref)": data["v(fb)"], "v(fb)": data["v(ref)"]})
    skews, _ = detector.segment_figures(swapped, VDD, PERIOD, 2)
    assert skews == pytest.approx([1e-12, -5e-12], abs=0.1e-12)


def test_segment_figures_missing_edges_fail():
    data = bench_record([-3e-12, 3e-12], 200.0, 200.0, 25e-12)
    cut = data["time"] < detector.FIRST + 5 * PERIOD
    short = {name: values[cut] for name, values in data.items()}
    with pytest.raises(ValueError):
        detector.segment_figures(short, VDD, PERIOD, 2)


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "detector.dat"
    path.write_text("time icp v(ref) v(fb)\n0 1e-6 0\n1e-12 oops 0 0\n")
    with pytest.raises(spicerun.SimulationError):
        spicerun.read_wrdata(path, ["icp", "v(ref)", "v(fb)"])


# ---------------- stimulus ----------------

def test_stimulus_puts_fb_late_by_the_skew():
    text, stop = detector.stimulus([-2e-12, 4e-12], PERIOD, VDD)
    lines = text.splitlines()
    assert [l.split()[0] for l in lines] == ["vref_src", "vfb_src"]
    times = [[float(t) for t in re.findall(r"([\d.]+)p\s+" + re.escape(f"{VDD:.6g}"), l)] for l in lines]
    ref, fb = np.array(times[0][::2]), np.array(times[1][::2])
    per_segment = detector.SETTLE_CYCLES + detector.MEASURE_CYCLES
    assert ref.size == fb.size == 2 * per_segment
    assert fb[:per_segment] - ref[:per_segment] == pytest.approx(-2.0, abs=1e-3)
    assert fb[per_segment:] - ref[per_segment:] == pytest.approx(4.0, abs=1e-3)
    assert stop > ref[-1] * 1e-12 + PERIOD / 2
