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
