# ------------------------------------------------------------------
# test_offsets.py  Tests of the per-device threshold offsets
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import offsets  # noqa: E402
import spicerun  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------- device paths ----------------

def test_deck_device_paths_hierarchy():
    deck = (CASES / "nested_deck.sp").read_text()
    found = dict(spicerun.deck_device_paths(deck, [CASES / "nested.sp"]))
    assert found == {
        "n.xo.x2.x1.np": 1, "n.xo.x2.x1.nn": 1, "n.xo.x2.nsw": 1, "n.xo.nload": 1,
        "n.xl.x1.np": 1, "n.xl.x1.nn": 1, "n.xl.x2.np": 1, "n.xl.x2.nn": 1,
        "ntop": 1,
    }
    # the same instances that the transistor count finds
    assert len(found) == spicerun.deck_transistors(deck, [CASES / "nested.sp"])


def test_deck_device_paths_multiplier():
    deck = "title\nNa d g 0 0 nmos_lvt nfin=2 l=20n m=4\nNb d g 0 0 nmos_lvt nfin=2 l=20n\n"
    assert spicerun.deck_device_paths(deck, []) == [("na", 4), ("nb", 1)]


def test_deck_device_paths_bad_multiplier():
    for text in ("m=0", "m=2.5", "m={count}"):
        with pytest.raises(SimulationError):
            spicerun.deck_device_paths(f"title\nNa d g 0 0 nmos_lvt nfin=1 l=20n {text}\n", [])


def test_deck_device_paths_unknown_cell():
    with pytest.raises(SimulationError):
        spicerun.deck_device_paths("title\nX1 a b vdd 0 nand\n", [CASES / "cells.sp"])


# ---------------- draws ----------------

def test_draw_repeats_for_seed_and_path():
    one = offsets.draw(101, "n.xdll.xs1.nps_p1")
    assert offsets.draw(101, "N.XDLL.XS1.NPS_P1") == one
    assert offsets.draw(102, "n.xdll.xs1.nps_p1") != one
    assert offsets.draw(101, "n.xdll.xs2.nps_p1") != one


def test_draw_sigma_and_multiplier():
    paths = [f"n.x{k}.nn" for k in range(4000)]
    values = np.array([offsets.draw(7, p) for p in paths])
    assert abs(values.std() / 0.020 - 1) < 0.05
    assert abs(values.mean()) < 0.002
    # m=4 is the same draw scaled by one half, m=16 by one quarter
    assert offsets.draw(7, paths[0], 4) == pytest.approx(values[0] / 2, rel=1e-12)
    assert offsets.draw(7, paths[0], 16) == pytest.approx(values[0] / 4, rel=1e-12)
    with pytest.raises(ValueError):
        offsets.draw(7, paths[0], 0)


def test_table_select():
    devices = [("n.xdll.xs1.nps_p1", 1), ("n.xdll.xpb1.np1", 1), ("n.xl0.xs1.ntail", 4)]
    assert set(offsets.table(5, devices)) == {p for p, _ in devices}
    assert set(offsets.table(5, devices, r"\.xs\d\.")) == {"n.xdll.xs1.nps_p1", "n.xl0.xs1.ntail"}
    assert offsets.table(5, devices)["n.xl0.xs1.ntail"] == offsets.draw(5, "n.xl0.xs1.ntail", 4)


# ---------------- deck ----------------

DECK = "t\nV1 a 0 1\n.tran 1p 1n\n.control\nset wr_vecnames\nrun\nwrdata x v(a)\n.endc\n.end\n"


def test_apply_before_run():
    text = offsets.apply(DECK, {"n.x1.nb": -0.01, "n.x1.na": 0.0125})
    lines = text.split("\n")
    run = lines.index("run")
    assert lines[run - 2:run] == ["alter @n.x1.na[delvtrand]=1.250000e-02",
                                  "alter @n.x1.nb[delvtrand]=-1.000000e-02"]
    assert lines.index("set wr_vecnames") < run - 2


def test_apply_needs_run():
    with pytest.raises(SimulationError):
        offsets.apply(DECK.replace("run\n", ""), {"n.na": 0.01})
    with pytest.raises(SimulationError):
        offsets.apply("t\nrun\n.control\n.endc\n", {"n.na": 0.01})


def test_table_rename_draws_as_in_the_loop():
    devices = [("n.xline.xs1.nps_p1", 1), ("n.xl0.xs1.ntail", 4)]
    found = offsets.table(9, devices, rename={"n.xline.": "n.xdll.xline."})
    assert found["n.xline.xs1.nps_p1"] == offsets.draw(9, "n.xdll.xline.xs1.nps_p1")
    assert found["n.xline.xs1.nps_p1"] != offsets.draw(9, "n.xline.xs1.nps_p1")
    assert found["n.xl0.xs1.ntail"] == offsets.draw(9, "n.xl0.xs1.ntail", 4)
    # select reads the loop deck's naming
    chosen = offsets.table(9, devices, select=r"^n\.xdll\.", rename={"n.xline.": "n.xdll.xline."})
    assert set(chosen) == {"n.xline.xs1.nps_p1"}


# ---------------- expanded multipliers ----------------

CELL = """.subckt st a y vdd vss
Nps y a vdd vdd pmos_lvt nfin=1 l=40n m=4 $ starvers
Nn  y a vss vss nmos_lvt nfin=2 l=20n
.ends st
"""


def test_expand_writes_single_instances():
    lines = offsets.expand(CELL).split("\n")
    assert lines[1:5] == [f"Nps_e{k} y a vdd vdd pmos_lvt nfin=1 l=40n" for k in range(1, 5)]
    assert lines[5] == "Nn  y a vss vss nmos_lvt nfin=2 l=20n"
    # a device written m=1 keeps its name, as expanded_mean_table draws it
    assert offsets.expand("Na d g 0 0 nmos_lvt nfin=1 l=20n m=1") == "Na d g 0 0 nmos_lvt nfin=1 l=20n m=1"
    deck = "t\nX1 a y vdd 0 st\n" + offsets.expand(CELL)
    assert len(spicerun.deck_device_paths(deck, [])) == 5


def test_expand_bad_multiplier():
    with pytest.raises(SimulationError):
        offsets.expand("Na d g 0 0 nmos_lvt nfin=1 l=20n m=x\n")
    with pytest.raises(SimulationError):
        offsets.expand("Na d g 0 0 nmos_lvt nfin=1\n+ l=20n m=2\n")


def test_expanded_mean_is_the_same_draw():
    compact = [("n.x1.nps", 4), ("n.x1.nn", 1)]
    expanded = [(f"n.x1.nps_e{k}", 1) for k in range(1, 5)] + [("n.x1.nn", 1)]
    full = offsets.table(3, expanded)
    mean = offsets.expanded_mean_table(3, compact)
    assert mean["n.x1.nps"] == pytest.approx(np.mean([full[f"n.x1.nps_e{k}"] for k in range(1, 5)]), rel=1e-12)
    assert mean["n.x1.nn"] == full["n.x1.nn"]
    # and not the first-order draw of the compact deck
    assert mean["n.x1.nps"] != offsets.table(3, compact)["n.x1.nps"]


# ---------------- selections that draw too little ----------------

SELECTION_DECK = (CASES / "offsets_deck.sp").read_text()
SELECTION_CELLS = [CASES / "offsets_cells.sp"]
WINDOW = r"^n\.xdll\.xwin\."
WINDOW_RENAME = {"n.xwin.": "n.xdll.xwin."}
PAIRS = r"^n\.xp\d\."


def selection(deck=SELECTION_DECK):
    return spicerun.deck_device_paths(deck, SELECTION_CELLS)


def test_cell_devices_by_cell_name():
    assert offsets.cell_devices(SELECTION_DECK, SELECTION_CELLS, ["comp"]) == [
        "n.xwin.nn_a", "n.xwin.nn_b", "n.xwin.nn_t"]
    stages = offsets.cell_devices(SELECTION_DECK, SELECTION_CELLS, ["stage"])
    assert len(stages) == 8 and "n.xp2.x2.nn" in stages
    # a renamed instance is still found, because the cell is
    renamed = SELECTION_DECK.replace("xwin ", "xwindow ")
    assert offsets.cell_devices(renamed, SELECTION_CELLS, ["comp"])[0] == "n.xwindow.nn_a"
    with pytest.raises(offsets.SelectionError):
        offsets.cell_devices(SELECTION_DECK, SELECTION_CELLS, ["nocell"])
    with pytest.raises(offsets.SelectionError):
        offsets.cell_devices(SELECTION_DECK.replace("xwin vc vref below vdd 0 comp\n", ""),
                             SELECTION_CELLS, ["comp"])


def test_table_draws_the_whole_group():
    group = offsets.cell_devices(SELECTION_DECK, SELECTION_CELLS, ["comp"])
    found = offsets.table(4, selection(), WINDOW, WINDOW_RENAME, group)
    assert sorted(found) == group
    assert found["n.xwin.nn_t"] == offsets.draw(4, "n.xdll.xwin.nn_t", 2)
    stages = offsets.cell_devices(SELECTION_DECK, SELECTION_CELLS, ["stage"])
    assert len(offsets.expanded_mean_table(4, selection(), PAIRS, holds=stages)) == 8


def test_table_renamed_instance_fails():
    renamed = SELECTION_DECK.replace("xwin ", "xwindow ")
    group = offsets.cell_devices(renamed, SELECTION_CELLS, ["comp"])
    for table in (offsets.table, offsets.expanded_mean_table):
        with pytest.raises(offsets.SelectionError):
            table(4, selection(renamed), WINDOW, WINDOW_RENAME)
        with pytest.raises(offsets.SelectionError):
            table(4, selection(renamed), WINDOW, WINDOW_RENAME, group)
        # without the rename the selection draws nothing either
        with pytest.raises(offsets.SelectionError):
            table(4, selection(renamed), WINDOW)


def test_table_fewer_than_the_deck_holds_fails():
    # one pair renamed so that the pattern misses its four devices
    renamed = SELECTION_DECK.replace("xp2 ", "xpair2 ")
    stages = offsets.cell_devices(renamed, SELECTION_CELLS, ["stage"])
    assert len(offsets.table(4, selection(renamed), PAIRS)) == 4
    for table in (offsets.table, offsets.expanded_mean_table):
        with pytest.raises(offsets.SelectionError, match="4 of the 8"):
            table(4, selection(renamed), PAIRS, holds=stages)


def test_table_empty_group_fails():
    for table in (offsets.table, offsets.expanded_mean_table):
        with pytest.raises(offsets.SelectionError):
            table(4, selection(), r"^n\.xnone\.")
        with pytest.raises(offsets.SelectionError):
            table(4, [])
        with pytest.raises(offsets.SelectionError):
            table(4, selection(), PAIRS, holds=[])


def test_apply_empty_or_foreign_table_fails():
    with pytest.raises(offsets.SelectionError):
        offsets.apply(SELECTION_DECK, {})
    with pytest.raises(offsets.SelectionError):
        offsets.apply(SELECTION_DECK, {"n.xwindow.nn_a": 0.01}, selection())
    text = offsets.apply(SELECTION_DECK, {"n.xwin.nn_a": 0.01}, selection())
    assert "alter @n.xwin.nn_a[delvtrand]=1.000000e-02" in text
    # the old form without the deck's devices still works
    assert offsets.apply(SELECTION_DECK, {"n.xwin.nn_a": 0.01}) == text
