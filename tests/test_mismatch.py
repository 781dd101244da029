# ------------------------------------------------------------------
# test_mismatch.py  Tests of the mismatch bench's arithmetic
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch  # noqa: E402

T = 0.5e-9


# ---------------- lock point ----------------

def test_secant_known_line():
    # error falls 1.2 ps a mV: 40 ps at 0.312 V, -2 ps at 0.347 V
    volts, errors = [0.312, 0.347], [40e-12, -2e-12]
    assert mismatch.secant(volts, errors, 0.0) == pytest.approx(0.312 + 40 / 1.2e3, rel=1e-9)
    # a target of +3 ps lies on the slow side of zero
    assert mismatch.secant(volts, errors, 3e-12) == pytest.approx(0.312 + 37 / 1.2e3, rel=1e-9)
    # the order of the two points does not matter
    assert mismatch.secant(volts[::-1], errors[::-1], 0.0) == pytest.approx(0.312 + 40 / 1.2e3, rel=1e-9)


def test_secant_flat_fails():
    with pytest.raises(ValueError):
        mismatch.secant([0.30, 0.33], [5e-12, 5e-12], 0.0)


# ---------------- interval spread ----------------

def test_interval_rms_known():
    errors = np.array([3, -3, 1, -1, 2, -2, 0, 0]) * 1e-12
    intervals = np.tile(T / 8 + errors, (4, 1))
    assert mismatch.interval_rms(intervals, T) == pytest.approx(np.sqrt(28 / 8) * 1e-12, rel=1e-9)
    # doubling every error doubles the figure
    doubled = np.tile(T / 8 + 2 * errors, (4, 1))
    assert mismatch.interval_rms(doubled, T) == pytest.approx(2 * np.sqrt(28 / 8) * 1e-12, rel=1e-9)


def test_interval_rms_uses_the_mean_of_each_phase():
    # a cycle-to-cycle alternation of 2 ps averages out
    base = np.full((2, 8), T / 8)
    base[0, 0] += 2e-12
    base[1, 0] -= 2e-12
    assert mismatch.interval_rms(base, T) == pytest.approx(0.0, abs=1e-18)


def test_interval_rms_bad_shape():
    with pytest.raises(ValueError):
        mismatch.interval_rms(np.full((3, 7), T / 8), T)


# ---------------- seed ----------------

def test_seed_number():
    assert mismatch.seed_number("101") == 101
    assert mismatch.seed_number("101.0") == 101
    for text in ("", "101.5", "abc", None):
        with pytest.raises(ValueError):
            mismatch.seed_number(text)


# ---------------- m=N against expanded ----------------

def test_expand_compare():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import mismatch_expand
    compact = np.array([2, -2, 1, -1, 0, 0, 3, -3]) * 1e-12
    expanded = compact * 1.1
    found = mismatch_expand.compare(compact, expanded)
    assert found["compact_rms"] == pytest.approx(np.sqrt(28 / 8) * 1e-12)
    assert found["expanded_rms"] == pytest.approx(1.1 * np.sqrt(28 / 8) * 1e-12)
    assert found["difference_rms"] == pytest.approx(0.1 * np.sqrt(28 / 8) * 1e-12)
    assert found["difference_max"] == pytest.approx(0.3e-12)
    with pytest.raises(ValueError):
        mismatch_expand.compare(compact[:7], expanded[:7])
    with pytest.raises(ValueError):
        mismatch_expand.compare(compact, np.full(8, np.nan))


def test_expand_seed_spread():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import mismatch_expand
    base = np.array([-2, 1, 1, 1, -2, 1, 0, 0]) * 1e-12
    seeds = np.array([base + 0.1e-12, base - 0.1e-12, base + 0.3e-12, base - 0.3e-12])
    mean, sigma = mismatch_expand.seed_spread(seeds)
    assert mean == pytest.approx(base, abs=1e-18)
    assert sigma == pytest.approx(np.full(8, np.sqrt(0.2 / 3) * 1e-12))
    with pytest.raises(ValueError):
        mismatch_expand.seed_spread(seeds[:1])
    with pytest.raises(ValueError):
        mismatch_expand.seed_spread(seeds[:, :7])
    seeds[2, 3] = np.nan
    with pytest.raises(ValueError):
        mismatch_expand.seed_spread(seeds)


def test_worst_error_picks_either_sign():
    import line
    errors = np.array([1, -4, 2, 0, 0, 0, 0, 1]) * 1e-12
    assert line.worst_error(np.tile(T / 8 + errors, (3, 1)), T) == pytest.approx(4e-12)
    assert line.worst_error(np.tile(T / 8 - errors, (3, 1)), T) == pytest.approx(4e-12)
    errors[5] = 5e-12
    assert line.worst_error(np.tile(T / 8 + errors, (3, 1)), T) == pytest.approx(5e-12)


def test_probe_direction_and_limit():
    # P4 12.5 ps late against the target wants 10 mV more
    assert mismatch.probe(0.35, 15e-12, 2.5e-12) == pytest.approx(0.36)
    assert mismatch.probe(0.35, -7.5e-12, 2.5e-12) == pytest.approx(0.342)
    assert mismatch.probe(0.35, 500e-12, 0.0) == pytest.approx(0.35 + mismatch.PROBE_LIMIT)
    assert mismatch.probe(0.35, -500e-12, 0.0) == pytest.approx(0.35 - mismatch.PROBE_LIMIT)
    # never the same point twice
    assert mismatch.probe(0.35, 1e-15, 0.0) == pytest.approx(0.352)


def test_mismatch_sigma_leaves_out_the_nominal_error():
    nominal = np.array([4, -4, 2, -2, 0, 0, 1, -1]) * 1e-12
    added = np.array([1, -1, 2, -2, 3, -3, 0, 0]) * 1e-12
    intervals = np.tile(T / 8 + nominal + added, (2, 1))
    assert mismatch.mismatch_sigma(intervals, nominal, T) == pytest.approx(np.sqrt(28 / 8) * 1e-12)
    # a nominal error of the wrong sign doubles what is left, not cancels it
    assert mismatch.mismatch_sigma(intervals, -nominal, T) > 2 * np.sqrt(28 / 8) * 1e-12
    with pytest.raises(ValueError):
        mismatch.mismatch_sigma(intervals, nominal[:7], T)


# ---------------- spread over seeds ----------------

def _seed_log(folder, corner, seed, text):
    run = folder / f"{corner}_mismatch_seed_{seed}.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text(text)


def test_seed_summary_known(tmp_path):
    import mismatch_seeds
    corner = "tt_0p70v_25c"
    _seed_log(tmp_path, corner, 101, "locked = 1\nsettled = 0\nspe_ps = 2.0\nuntrimmed_sigma_ps = 3.0\n")
    _seed_log(tmp_path, corner, 102, "locked = 0\nspe_ps = -10.0\nuntrimmed_sigma_ps = 4.0\ncpu_s = 200\n")
    _seed_log(tmp_path, corner, 103, "mismatch: no lock point within 0.3 of a period\n")
    found, failed = mismatch_seeds.read_runs(tmp_path, corner)
    assert found == {101: {"sigma": 3.0, "spe": 2.0, "locked": 1.0},
                     102: {"sigma": 4.0, "spe": -10.0, "locked": 0.0}}
    assert failed == {103: "mismatch: no lock point within 0.3 of a period"}
    figures = mismatch_seeds.summary(found)
    assert figures["untrimmed_sigma_ps"] == pytest.approx(np.sqrt(12.5))
    assert figures["untrimmed_worst_seed_ps"] == 4.0
    assert figures["spe_mean_ps"] == pytest.approx(-4.0)
    assert figures["spe_sigma_ps"] == pytest.approx(np.std([2.0, -10.0], ddof=1))
    # the worst error keeps its sign, in either order of the seeds
    assert figures["spe_worst_ps"] == -10.0
    swapped = {101: found[102], 102: found[101]}
    assert mismatch_seeds.summary(swapped)["spe_worst_ps"] == -10.0
    assert figures["spe_outside_8ps"] == 1
    assert figures["locked_seeds"] == 1


def test_seed_summary_bad_input(tmp_path):
    import mismatch_seeds
    corner = "tt_0p70v_25c"
    with pytest.raises(ValueError):
        mismatch_seeds.read_runs(tmp_path, corner)
    _seed_log(tmp_path, corner, 101, "locked = 1\nspe_ps = 2.0\n")
    with pytest.raises(ValueError):
        mismatch_seeds.read_runs(tmp_path, corner)
    other = tmp_path / "garbled"
    _seed_log(other, corner, 101, "locked = 1\nspe_ps = x\nuntrimmed_sigma_ps = 3.0\n")
    with pytest.raises(ValueError):
        mismatch_seeds.read_runs(other, corner)
    with pytest.raises(ValueError):
        mismatch_seeds.summary({101: {"sigma": 1.0, "spe": 0.0, "locked": 1.0}})


# ---------------- lock qualification ----------------

VDD = 0.7
OFFSET = 0.3e-9       # first rising clk_div edge
CASES = Path(__file__).resolve().parent / "cases"


def _record(at_rise, at_fall=None, divide=4, step=10e-12):
    """clk_div and the four flags; each flag holds its at_rise level for a
    reference period either side of every rising edge, and its at_fall level
    around every falling edge."""
    at_fall = at_fall or at_rise
    edges = len(at_rise["inwin"])
    time = np.arange(0.0, OFFSET + (edges - 1) * divide * T + 3 * T, step)
    phase = (time - OFFSET) % (divide * T)
    ramp = 20e-12
    clock = np.clip(np.minimum(phase, divide * T / 2 + ramp - phase) / ramp, 0, 1) * VDD
    clock[time < OFFSET] = 0.0
    half = np.floor((time - OFFSET + T) / (divide * T / 2)).astype(int)
    index = np.clip(half // 2, 0, edges - 1)
    rising = half % 2 == 0
    flags = {}
    for name in mismatch.FLAGS:
        level = np.where(rising, np.asarray(at_rise[name])[index], np.asarray(at_fall[name])[index])
        flags[name] = level * VDD
    return time, clock, flags


def _levels(edges, **faults):
    levels = {"inwin": np.ones(edges, int), "harm": np.zeros(edges, int),
              "below": np.zeros(edges, int), "above": np.zeros(edges, int)}
    for name, samples in faults.items():
        for sample in samples:
            levels[name][sample] = 1 - levels[name][sample]
    return levels


def _rising(edges):
    # clk_div crosses vdd/2 halfway up its 20 ps ramp
    return OFFSET + 10e-12 + np.arange(edges) * 4 * T


def test_qualification_known():
    time, clock, flags = _record(_levels(18))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert found["judged"] == 16 and found["qualifying"] == 16
    assert found["locked"] and found["declared"] == 18
    assert found["window"] == pytest.approx((_rising(16)[0], _rising(16)[-1]), abs=3e-12)
    # from a later start the same record is too short
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, flags, VDD, OFFSET + 20e-12, T)


def test_qualification_reads_rising_edges():
    # inwin drops around every falling edge only, which the counter never sees
    time, clock, flags = _record(_levels(18), _levels(18, inwin=range(18)))
    assert mismatch.qualification(time, clock, flags, VDD, 0.0, T)["locked"]
    # and the other way round
    time, clock, flags = _record(_levels(18, inwin=range(18)), _levels(18))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert not found["locked"] and found["qualifying"] == 0


def test_qualification_miss_restarts_the_count():
    time, clock, flags = _record(_levels(21, inwin=[2]))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert found["judged"] == 19 and found["qualifying"] == 18
    assert found["locked"] and found["declared"] == 21
    assert found["window"] == pytest.approx((_rising(21)[3], _rising(21)[18]), abs=3e-12)
    # a miss at the fifth sample leaves 13 of the 18 after it
    time, clock, flags = _record(_levels(20, inwin=[4]))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert not found["locked"] and found["declared"] is None and found["qualifying"] == 17
    assert found["window"] == pytest.approx((_rising(20)[0], _rising(20)[15]), abs=3e-12)


@pytest.mark.parametrize("name", ["harm", "below", "above"])
def test_qualification_one_flag_sample_restarts(name):
    time, clock, flags = _record(_levels(18, **{name: [9]}))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert not found["locked"] and found["qualifying"] == 15


def test_qualification_counts_the_synchroniser():
    # 17 good samples after a miss, but the last two never reach the counter
    time, clock, flags = _record(_levels(18, inwin=[0]))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert found["judged"] == 16 and not found["locked"]
    time, clock, flags = _record(_levels(19, inwin=[0]))
    found = mismatch.qualification(time, clock, flags, VDD, 0.0, T)
    assert found["locked"] and found["declared"] == 19


def test_qualification_too_short():
    time, clock, flags = _record(_levels(17))
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, flags, VDD, 0.0, T)


def test_qualification_clock_at_the_reference_rate_fails():
    # the reference itself in place of clk_div would give four samples a cycle
    time, clock, flags = _record(_levels(18), divide=1)
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, flags, VDD, 0.0, T)


def test_qualification_bad_inputs():
    time, clock, flags = _record(_levels(18))
    missing = {name: flags[name] for name in ("inwin", "below", "above")}
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, missing, VDD, 0.0, T)
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, None, VDD, 0.0, T)
    with pytest.raises(ValueError):
        mismatch.qualification(time, None, flags, VDD, 0.0, T)
    garbled = dict(flags, below=np.where(time > 10e-9, np.nan, flags["below"]))
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, garbled, VDD, 0.0, T)
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, dict(flags, harm=flags["harm"][:-5]), VDD, 0.0, T)
    with pytest.raises(ValueError):
        mismatch.qualification(time[::-1], clock, flags, VDD, 0.0, T)
    with pytest.raises(ValueError):
        mismatch.qualification(time, clock, flags, "0.7V", 0.0, T)


def test_qualification_case_file():
    # a written record with inwin missing at the sixth sample, as loop.dat holds it
    import spicerun
    names = ["v(clk_div)"] + [f"v({name})" for name in mismatch.FLAGS]
    data = spicerun.read_wrdata(CASES / "mismatch_flags.txt", names)
    flags = {name: data[f"v({name})"] for name in mismatch.FLAGS}
    found = mismatch.qualification(data["time"], data["v(clk_div)"], flags, VDD, 0.0, T)
    assert found == {"judged": 22, "qualifying": 21, "locked": True, "declared": 24,
                     "window": pytest.approx((_rising(24)[6], _rising(24)[21]), abs=3e-12)}


def test_window_error_known():
    ref_edges = np.arange(-10e-9, 40e-9, T) + 0.05e-9
    errors = np.full(ref_edges.size, 100e-12)
    window = (_rising(16)[0], _rising(16)[-1])
    inside = (ref_edges > window[0] - 4 * T) & (ref_edges <= window[1])
    assert np.sum(inside) == 64
    errors[inside] = np.where(np.arange(64) % 2, 1e-12, 3e-12)
    assert mismatch.window_error(ref_edges, errors, window, T) == pytest.approx(2e-12)
    assert mismatch.window_error(ref_edges, -errors, window, T) == pytest.approx(-2e-12)


def test_window_error_bad_inputs():
    ref_edges = np.arange(-10e-9, 40e-9, T) + 0.05e-9
    errors = np.zeros(ref_edges.size)
    window = (_rising(16)[0], _rising(16)[-1])
    # a window past the record's end holds too few cycles
    with pytest.raises(ValueError):
        mismatch.window_error(ref_edges[:60], errors[:60], window, T)
    with pytest.raises(ValueError):
        mismatch.window_error(ref_edges, errors[:-1], window, T)
    errors[3] = np.nan
    with pytest.raises(ValueError):
        mismatch.window_error(ref_edges, errors, window, T)


def test_error_rms_known():
    errors = np.array([4, -4, 2, -2, 0, 0, 1, -1]) * 1e-12
    assert mismatch.error_rms(errors) == pytest.approx(np.sqrt(42 / 8) * 1e-12)
    assert mismatch.error_rms(2 * errors) == pytest.approx(2 * np.sqrt(42 / 8) * 1e-12)
    for bad in (errors[:7], np.full(8, np.nan), None, "abc"):
        with pytest.raises(ValueError):
            mismatch.error_rms(bad)
