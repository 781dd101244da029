# ------------------------------------------------------------------
# test_spicerun.py  Tests of deck composition, logs and data files
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
GOOD_LOG = "Circuit: check\ntdelay              =   1.90783e-11\nRXDLL_END\n"


# ---------------- transistor count ----------------

def test_count_transistors_hierarchy():
    cells = [CASES / "cells.sp"]
    assert spicerun.count_transistors(cells, ["Xinv a b vdd 0 inv"]) == 2
    assert spicerun.count_transistors(cells, ["Xbuf a b vdd 0 buffer"]) == 4
    top = ["Xdrv in out vdd 0 driver", "Xinv a b vdd 0", "+ inv"]
    assert spicerun.count_transistors(cells, top) == 9


def test_count_transistors_unknown_cell():
    with pytest.raises(SimulationError):
        spicerun.count_transistors([CASES / "cells.sp"], ["X1 a b vdd 0 nand"])


def test_count_transistors_missing_file():
    with pytest.raises(OSError):
        spicerun.count_transistors([CASES / "absent.sp"], ["X1 a b vdd 0 inv"])


def test_count_nested_file():
    # inner's two devices and its switch, then outer's own load
    assert spicerun.count_transistors([CASES / "nested.sp"], ["X1 a y vdd 0 outer"]) == 4
    assert spicerun.count_transistors([CASES / "nested.sp"], ["X1 a y vdd 0 inner"]) == 3


def test_deck_transistors_own_subcircuits():
    # the title line begins with n and is no transistor
    deck = (CASES / "nested_deck.sp").read_text()
    assert spicerun.deck_transistors(deck, [CASES / "nested.sp"]) == 4 + 4 + 1
    with pytest.raises(SimulationError):
        spicerun.deck_transistors(deck, [CASES / "cells.sp"])


# ---------------- data files ----------------

def test_read_wrdata_good():
    data = spicerun.read_wrdata(CASES / "wave.txt", ["v(out)", "i(vvdd)"])
    np.testing.assert_array_equal(data["time"], [0, 1e-12, 3e-12])
    np.testing.assert_array_equal(data["v(out)"], [0, 0.35, 0.7])
    np.testing.assert_array_equal(data["i(vvdd)"], [0, -2e-4, -1e-4])


@pytest.mark.parametrize("name, columns", [
    ("garbled.txt", ["v(out)"]),
    ("absent.txt", ["v(out)"]),
    ("wave.txt", ["v(in)"]),
])
def test_read_wrdata_bad(name, columns):
    with pytest.raises((SimulationError, ValueError)):
        spicerun.read_wrdata(CASES / name, columns)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_header_only(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time            v(out)\n")
    with pytest.raises(SimulationError):
        spicerun.read_wrdata(path, ["v(out)"])


# ---------------- logs ----------------

def test_check_log_good():
    spicerun.check_log(GOOD_LOG, 0)
    assert spicerun.measures(GOOD_LOG) == {"tdelay": pytest.approx(1.90783e-11)}


@pytest.mark.parametrize("text, returncode", [
    ("Circuit: check\ntdelay = 1e-11\n", 0),
    ("Error: measure  tbad  when(WHEN) : out of interval\nRXDLL_END\n", 0),
    ("doAnalyses: TRAN:  Timestep too small\nRXDLL_END\n", 0),
    ("ngspice: 1 simulation(s) aborted\nRXDLL_END\n", 0),
    ("Warning : IC on non-existent node - xdll.xeqclk.t, ignored\nRXDLL_END\n", 0),
    (GOOD_LOG, 1),
])
def test_check_log_bad(text, returncode):
    with pytest.raises(SimulationError):
        spicerun.check_log(text, returncode)


# ---------------- composition ----------------

def test_compose_order():
    text = spicerun.compose(CASES / "deck.sp", "/run/header.spice", "/run/cells.spice",
                            includes=["spice/rxdll.sp"], params={"tstop": "2n"})
    lines = text.splitlines()
    assert lines[:5] == ["compose check",
                         ".include /run/header.spice",
                         ".include /run/cells.spice",
                         f".include {spicerun.ROOT / 'spice/rxdll.sp'}",
                         ".param tstop=2n"]
    assert lines[5:] == (CASES / "deck.sp").read_text().splitlines()[1:]


def test_compose_empty_deck(tmp_path):
    (tmp_path / "empty.sp").write_text("")
    with pytest.raises(SimulationError):
        spicerun.compose(tmp_path / "empty.sp", "header.spice", "cells.spice")


# ---------------- netlist and log corner cases ----------------

INV = ".subckt inv a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=2\nNn y a vss vss nmos_lvt nfin=1\n.ends\n"


def test_count_dollar_comment(tmp_path):
    (tmp_path / "cells.sp").write_text(INV)
    assert spicerun.count_transistors([tmp_path / "cells.sp"], ["X1 a y vdd 0 inv $ load"]) == 2


def test_count_continuation_after_comment(tmp_path):
    (tmp_path / "cells.sp").write_text(INV + ".subckt two a y vdd vss\nX1 a m vdd vss inv\n"
                                       "X2 m y vdd vss\n* second stage\n+ inv\n.ends\n")
    assert spicerun.count_transistors([tmp_path / "cells.sp"], ["X1 a y vdd 0 two"]) == 4


def test_count_nested_definition(tmp_path):
    (tmp_path / "cells.sp").write_text(INV + ".subckt outer a y vdd vss\n.subckt inner a y vdd vss\n"
                                       "X1 a y vdd vss inv\n.ends inner\nX2 a y vdd vss inner\n"
                                       ".ends outer\n")
    assert spicerun.count_transistors([tmp_path / "cells.sp"], ["X1 a y vdd 0 outer"]) == 2


def test_count_top_comment(tmp_path):
    (tmp_path / "cells.sp").write_text(INV)
    assert spicerun.count_transistors([tmp_path / "cells.sp"], ["* load", "X1 a y vdd 0 inv"]) == 2


def test_check_log_error_named_vector():
    spicerun.check_log("error_pp = 1.000000e+00\nRXDLL_END\n", 0)


# ---------------- gate load ----------------

def test_gate_area_through_levels():
    cells = [CASES / "loads.sp"]
    assert spicerun.gate_area(cells, "inv", "a") == 60.0
    assert spicerun.gate_area(cells, "pair", "b") == 120.0
    assert spicerun.gate_area(cells, "top", "p") == 60.0 + 120.0 + 80.0
    assert spicerun.gate_area(cells, "top", "q") == 120.0 + 60.0
    assert spicerun.gate_area(cells, "top", "vss") == 0.0


def test_gate_area_counts_multiplier(tmp_path):
    cell = tmp_path / "m.sp"
    cell.write_text(".subckt st a y vdd vss\nNp y a vdd vdd pmos_lvt nfin=1 l=40n m=4\n"
                    "Nn y a vss vss nmos_lvt nfin=2 l=20n\n.ends st\n")
    assert spicerun.gate_area([cell], "st", "a") == 4 * 40.0 + 40.0


def test_gate_area_nested():
    cells = [CASES / "nested.sp"]
    # a reaches inv's two gates and the switch inside inner, and outer's load
    assert spicerun.gate_area(cells, "inner", "a") == 60.0 + 60.0
    assert spicerun.gate_area(cells, "outer", "a") == 60.0 + 60.0 + 160.0
    assert spicerun.gate_area(cells, "outer", "y") == 0.0


@pytest.mark.parametrize("subckt, node", [("absent", "a"), ("bad", "a")])
def test_gate_area_bad_input(subckt, node):
    with pytest.raises(SimulationError):
        spicerun.gate_area([CASES / "loads.sp"], subckt, node)


def test_phase_loads_equal():
    spice = Path(__file__).resolve().parent.parent / "spice"
    files = [f for f in sorted(spice.glob("*.sp"))]
    loads = {node: spicerun.gate_area(files, "rxdll", node) for node in
             [f"p{k}" for k in range(8)] + ["ref_fb"]}
    assert len(set(loads.values())) == 1, loads


# ---------------- saved state ----------------

def test_read_state_last_point_nodes_only():
    state = spicerun.read_state(CASES / "state.raw")
    assert set(state) == {"in", "mid", "out", "vdd"}
    assert state["mid"] == pytest.approx(0.6999994610483193, abs=1e-15)
    assert state["out"] == pytest.approx(2.126307965649688e-06, rel=1e-12)
    assert state["in"] == 0.0


def test_read_state_bad_files(tmp_path):
    with pytest.raises(SimulationError):
        spicerun.read_state(tmp_path / "absent.raw")
    text = (CASES / "state.raw").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(SimulationError):
        spicerun.read_state(short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("7.000000000000001e-01", "seven"))
    with pytest.raises(SimulationError):
        spicerun.read_state(garbled)
    headless = tmp_path / "headless.raw"
    headless.write_text(text.split("Values:")[1])
    with pytest.raises(SimulationError):
        spicerun.read_state(headless)


# ---------------- finer step on a stalled run ----------------

def test_with_finer_step_repeats_once_on_a_stalled_step(capsys):
    calls = []

    def attempt(steps):
        calls.append(steps)
        if steps == 100:
            raise SimulationError("doAnalyses: TRAN:  Timestep too small; time = 3.5e-11")
        return steps

    assert spicerun.with_finer_step(attempt, 100, "bench: run") == 200
    assert calls == [100, 200]
    assert "bench: run repeated with 200 steps a period" in capsys.readouterr().err


def test_with_finer_step_raises_other_failures_and_a_second_stall():
    def other(steps):
        raise SimulationError("ngspice failed: no such vector")

    with pytest.raises(SimulationError, match="no such vector"):
        spicerun.with_finer_step(other, 100, "bench: run")

    def always(steps):
        raise SimulationError(f"Timestep too small at {steps} steps")

    with pytest.raises(SimulationError, match="200 steps"):
        spicerun.with_finer_step(always, 100, "bench: run")


def test_with_finer_step_passes_a_clean_run_through():
    assert spicerun.with_finer_step(lambda steps: ("deck", steps), 100, "bench: run") == ("deck", 100)
