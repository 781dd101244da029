# ------------------------------------------------------------------
# test_line_budget.py  Tests of the line mismatch budget arithmetic
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import mismatch_budget as mb  # noqa: E402

PS = 1e-12


# ---------------- secant and re-lock ----------------

def test_secant_step_known_zero():
    # error = 400 ps/V * (v - 0.35)
    line = lambda v: 400e-12 * (v - 0.35)
    assert mb.secant_step((0.30, line(0.30)), (0.32, line(0.32))) == pytest.approx(0.35, abs=1e-12)
    assert mb.secant_step((0.32, line(0.32)), (0.30, line(0.30))) == pytest.approx(0.35, abs=1e-12)


def test_secant_step_falling_error():
    line = lambda v: -250e-12 * (v - 0.31)
    assert mb.secant_step((0.33, line(0.33)), (0.36, line(0.36))) == pytest.approx(0.31, abs=1e-12)


def test_secant_step_flat_or_garbled_fails():
    with pytest.raises(ValueError):
        mb.secant_step((0.30, 5 * PS), (0.32, 5 * PS))
    with pytest.raises(ValueError):
        mb.secant_step((0.30, np.nan), (0.32, 5 * PS))
    with pytest.raises(ValueError):
        mb.secant_step((0.30,), (0.32, 5 * PS))


def test_relock_interpolates_intervals_both_orders():
    base = np.array([1, -2, 3, -4, 5, -6, 7, -4]) * PS
    slope = np.array([2, 1, 0, -1, -2, 3, -3, 0]) * PS   # per 10 mV
    def run(v):
        return v, 300e-12 * (v - 0.34), base + slope * (v - 0.34) / 0.01
    for first, second in ((run(0.33), run(0.36)), (run(0.36), run(0.33))):
        vlock, errors = mb.relock(first, second)
        assert vlock == pytest.approx(0.34, abs=1e-12)
        np.testing.assert_allclose(errors, base, rtol=0, atol=1e-18)


def test_relock_extrapolates_with_sign():
    # both runs late: the zero lies beyond the second, and a swapped sign
    # would land on the wrong side of the first
    def run(v):
        return v, 200e-12 * (0.40 - v), np.full(8, 1 * PS) * (0.40 - v) / 0.01
    vlock, errors = mb.relock(run(0.36), run(0.38))
    assert vlock == pytest.approx(0.40, abs=1e-12)
    np.testing.assert_allclose(errors, 0, atol=1e-18)


def test_relock_garbled_runs_fail():
    good = (0.33, 2 * PS, np.zeros(8))
    with pytest.raises(ValueError):
        mb.relock(good, (0.35, 1 * PS, np.zeros(7)))
    with pytest.raises(ValueError):
        mb.relock(good, (0.35, 1 * PS))
    with pytest.raises(ValueError):
        mb.relock(good, None)
    with pytest.raises(ValueError):
        mb.relock(good, (0.35, "late", np.zeros(8)))
    with pytest.raises(ValueError):
        mb.relock(good, (0.35, 2 * PS, np.zeros(8)))


# ---------------- sigma ----------------

def test_interval_sigma_known_values():
    errors = np.array([[2, -2] * 4, [2, -2] * 4, [2, -2] * 4]) * PS
    assert mb.interval_sigma(errors) == pytest.approx(2 * PS, rel=1e-12)
    # a factor of 2 in one seed shows
    errors[1] *= 2
    assert mb.interval_sigma(errors) == pytest.approx(np.sqrt(2) * 2 * PS, rel=1e-12)


def test_interval_sigma_counts_mean_offset():
    errors = np.full((2, 8), 3 * PS)
    assert mb.interval_sigma(errors) == pytest.approx(3 * PS, rel=1e-12)
    assert mb.interval_sigma(-errors) == pytest.approx(3 * PS, rel=1e-12)


def test_interval_sigma_garbled_fails():
    for bad in (np.zeros((3, 7)), np.zeros(8), np.zeros((0, 8)), [[np.nan] * 8], "x"):
        with pytest.raises(ValueError):
            mb.interval_sigma(bad)


def test_root_sum_square():
    assert mb.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert mb.root_sum_square([4.0, 3.0]) == pytest.approx(5.0)
    with pytest.raises(ValueError):
        mb.root_sum_square([])


# ---------------- groups ----------------

def test_assign_groups_present_names():
    paths = ["n.xdll.xline.xs1.nrd_r1", "n.xdll.xline.xs2.nps_p1", "n.xdll.xline.xs4.nns_n3",
             "n.xdll.xline.xs1.npi_p", "n.xdll.xline.xs3.nkp_n", "n.xdll.xline.xs1.nnx_p",
             "n.xdll.xline.xs1.ntf_p1", "n.xdll.xline.xs1.ntr_n4", "n.xdll.xline.xs1.nb2_n",
             "n.xdll.xline.xpb3.np1", "n.xdll.xline.xdm4p1.nn2", "n.xdll.xline.xpbr.np1",
             "n.xdll.xline.xpbd.nn1", "n.xdll.xline.xin.nckp_up", "n.xl0.xs1.ntail",
             "n.xdll.xline.xsr2.npre", "n.xdll.xline.xsr.ntail", "n.xg0.np"]
    found = mb.assign_groups(paths, mb.GROUPS, mb.LINE)
    assert found["replica"] == ["n.xdll.xline.xs1.nrd_r1"]
    assert found["starvers"] == ["n.xdll.xline.xs2.nps_p1", "n.xdll.xline.xs4.nns_n3"]
    assert found["trims"] == ["n.xdll.xline.xs1.ntf_p1", "n.xdll.xline.xs1.ntr_n4"]
    assert found["buffers"] == ["n.xdll.xline.xpb3.np1"]
    assert found["reference"] == ["n.xdll.xline.xpbr.np1", "n.xdll.xline.xpbd.nn1"]
    assert found["lane"] == ["n.xl0.xs1.ntail", "n.xdll.xline.xsr2.npre", "n.xdll.xline.xsr.ntail"]
    # the bench's own gate pads stay out of every group
    assert all("n.xg0.np" not in members for members in found.values())


def test_assign_groups_unplaced_or_double_fails():
    groups = {"a": r"\.na", "b": r"\.nb"}
    with pytest.raises(ValueError, match="no group"):
        mb.assign_groups(["n.xdll.xline.xs1.na1", "n.xdll.xline.xs1.nb1", "n.xdll.xline.xs1.nc1"],
                         groups, mb.LINE)
    with pytest.raises(ValueError, match="groups"):
        mb.assign_groups(["n.xdll.xline.xs1.na1", "n.xdll.xline.xs1.nb1.na"], groups, mb.LINE)
    with pytest.raises(ValueError, match="no device"):
        mb.assign_groups(["n.xdll.xline.xs1.na1"], groups, mb.LINE)


# ---------------- corner setup ----------------

def test_read_vdd():
    assert mb.read_vdd("* ss\n.temp 125\n.param vdd=0.665\n.param cap_spread=1.15\n") == pytest.approx(0.665)
    with pytest.raises(ValueError):
        mb.read_vdd("* ss\n.param vdd_pin=0.7\n")


def test_cells_file_replaces_project_cells(tmp_path):
    own = tmp_path / "ckin_buf.sp"
    own.write_text(".subckt ckin_buf a y vdd vss\nNnew y a vss vss nmos_lvt nfin=1 l=20n\n.ends ckin_buf\n")
    run = (".subckt INVx2_ASAP7_75t_L VSS VDD A Y\nMM0 Y A VSS VSS nmos_lvt\n.ends\n"
           ".subckt ckin_buf a y vdd vss\nNold y a vss vss nmos_lvt nfin=1 l=20n\n.ends ckin_buf\n")
    text = mb.cells_file(run, [own])
    assert "INVx2_ASAP7_75t_L" in text and "MM0" in text
    assert "Nnew" in text and "Nold" not in text
