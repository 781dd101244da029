# ------------------------------------------------------------------
# test_loop_budget.py  Tests of the main loop's mismatch budget
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch_loop_budget as budget  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


# ---------------- monitor thresholds ----------------

def test_flag_thresholds_known_answer():
    offsets = np.arange(-9, 10, 2) * 1e-12          # -9 ... +9 ps
    early = (offsets < 0.5e-12).astype(int)          # falls between -1 and +1
    inwin = ((offsets > -6e-12) & (offsets < 4e-12)).astype(int)   # -5 ... +3
    found = budget.flag_thresholds(offsets, early, inwin)
    assert found == pytest.approx((0.0, -6e-12, 4e-12), abs=1e-15)


def test_flag_thresholds_rejects_swapped_or_broken_readings():
    offsets = np.arange(-9, 10, 2) * 1e-12
    early = (offsets < 0).astype(int)
    inwin = ((offsets > -6e-12) & (offsets < 4e-12)).astype(int)
    with pytest.raises(ValueError):
        budget.flag_thresholds(offsets, 1 - early, inwin)             # early rising
    with pytest.raises(ValueError):
        budget.flag_thresholds(offsets, early, 1 - inwin)             # inwin outside
    with pytest.raises(ValueError):
        budget.flag_thresholds(offsets, early, np.zeros_like(inwin))  # never in the window
    with pytest.raises(ValueError):
        budget.flag_thresholds(offsets, early[:-1], inwin)
    with pytest.raises(ValueError):
        budget.flag_thresholds(offsets[::-1], early, inwin)


# ---------------- statistics ----------------

def test_sigma_is_the_sample_deviation():
    assert budget.sigma([1.0, 3.0]) == pytest.approx(np.sqrt(2.0))
    assert budget.sigma([2.0, 4.0, 6.0, 8.0]) == pytest.approx(2 * budget.sigma([1.0, 2.0, 3.0, 4.0]))
    with pytest.raises(ValueError):
        budget.sigma([1.0])
    with pytest.raises(ValueError):
        budget.sigma([1.0, np.nan])


def test_lock_margin_takes_the_nearer_edge():
    ps = 1e-12
    # window -15 to +13, systematic +2, 3 x (2 + 1) = 9 of spread
    assert budget.lock_margin(-15 * ps, 13 * ps, 2 * ps, 2 * ps, 1 * ps) == pytest.approx(2 * ps)
    assert budget.lock_margin(-13 * ps, 15 * ps, -2 * ps, 2 * ps, 1 * ps) == pytest.approx(2 * ps)
    assert budget.lock_margin(-13 * ps, 15 * ps, 2 * ps, 2 * ps, 1 * ps) == pytest.approx(4 * ps)
    assert budget.lock_margin(-10 * ps, 10 * ps, 0.0, 4 * ps, 0.0) == pytest.approx(-2 * ps)


def test_lock_margin_rejects_a_window_without_zero():
    with pytest.raises(ValueError):
        budget.lock_margin(2e-12, 10e-12, 0.0, 1e-12, 1e-12)
    with pytest.raises(ValueError):
        budget.lock_margin(10e-12, -10e-12, 0.0, 1e-12, 1e-12)


# ---------------- device groups ----------------

def ip_paths(cell, instance):
    paths = []
    for line in (ROOT / "spice" / f"{cell}.sp").read_text().splitlines():
        if re.match(r"^N\w+\s", line):
            paths.append(f"n.xdll.{instance}.{line.split()[0].lower()}")
    return paths


def test_groups_cover_the_blocks_once():
    paths = ip_paths("charge_pump", "xcp") + ip_paths("pfd", "xpfd") + ip_paths("bias", "xbias")
    assert len(paths) > 50
    for path in paths:
        hits = [name for name, pattern in budget.GROUPS.items() if re.search(pattern, path)]
        assert len(hits) == 1, f"{path} in {hits}"


# ---------------- job lines ----------------

def test_read_log_values_and_failures():
    text = ("tt_0p70v_25c spe nominal seed None: 7.3e-14\n"
            "tt_0p70v_25c spe sources, sinks seed 3: -2.5e-12\n"
            "failed: no lock point within 0.3 of a period\n"
            "tt_0p70v_25c spe all seed 9: failed\n"
            "ss_0p665v_125c window all seed 2: (0.001, -0.002)\n"
            "ss_0p665v_125c monitor all seed None: (0.0, -1.4e-11, 1.4e-11)\n")
    found = budget.read_log(text)
    assert found[("tt_0p70v_25c", "spe", "nominal", None)] == pytest.approx(7.3e-14)
    assert found[("tt_0p70v_25c", "spe", "sources, sinks", 3)] == pytest.approx(-2.5e-12)
    assert found[("tt_0p70v_25c", "spe", "all", 9)] is budget.FAILED
    assert found[("ss_0p665v_125c", "window", "all", 2)] == pytest.approx((0.001, -0.002))
    assert found[("ss_0p665v_125c", "monitor", "all", None)][1] == pytest.approx(-1.4e-11)


def test_read_log_rejects_empty_or_garbled():
    with pytest.raises(ValueError):
        budget.read_log("nothing here\n")
    with pytest.raises(ValueError):
        budget.read_log("xx_corner spe all seed 1: 1e-12\n")
    with pytest.raises(ValueError, match="garbled"):
        budget.read_log("tt_0p70v_25c spe all seed 1: 1e-12)(\n")


def test_summary_counts_failed_seeds_and_refuses_a_failed_nominal():
    results = {("tt_0p70v_25c", "spe", "nominal", None): 0.1e-12}
    for seed, value in enumerate([1e-12, -1e-12, 3e-12], start=1):
        results[("tt_0p70v_25c", "spe", "all", seed)] = value
    results[("tt_0p70v_25c", "spe", "all", 4)] = budget.FAILED
    rows = {name: value for _, name, value in budget.summarise(results, ["tt_0p70v_25c"])}
    assert rows["spe_failed_seeds[all]"] == 1
    assert rows["spe_sigma_ps[all]"] == pytest.approx(2.0)
    assert rows["spe_worst_ps[all]"] == pytest.approx(3.0)
    results[("tt_0p70v_25c", "spe", "nominal", None)] = budget.FAILED
    with pytest.raises(ValueError):
        budget.summarise(results, ["tt_0p70v_25c"])
