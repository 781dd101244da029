# ------------------------------------------------------------------
# test_logic.py  Tests of the logic bench's log parsing
# ------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402
from logic import LogicError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------- case logs ----------------

def test_parse_case_known():
    count, misses = logic.parse_case(logic.read_log(CASES / "logic_case.log"), "cold_2g0")
    assert count == 3
    assert misses[0] == "cold lock in 1210.0 ns, within 1 us"
    assert misses[1] == "no unknown output (1 cycles)"
    assert misses[2].startswith("ASSERT FAIL 4.2000e-07")


def test_parse_case_all_passed():
    text = "CHECK PASS a one\nCHECK PASS a two\nLOGIC DONE a 2 0\n"
    assert logic.parse_case(text, "a") == (0, [])


def test_parse_case_garbled():
    with pytest.raises(LogicError):
        logic.parse_case(logic.read_log(CASES / "logic_garbled.log"), "cold_2g0")


def test_parse_case_counts_disagree():
    text = "CHECK PASS a one\nCHECK FAIL a two\nLOGIC DONE a 2 0\n"
    with pytest.raises(LogicError):
        logic.parse_case(text, "a")


def test_parse_case_no_end():
    with pytest.raises(LogicError):
        logic.parse_case("CHECK PASS a one\n", "a")


def test_parse_case_other_case():
    with pytest.raises(LogicError):
        logic.parse_case("CHECK PASS b one\nLOGIC DONE a 1 0\n", "a")


def test_missing_log():
    with pytest.raises(LogicError):
        logic.read_log(CASES / "absent.log")


# ---------------- reset log ----------------

def test_parse_reset_known():
    assert logic.parse_reset(logic.read_log(CASES / "logic_reset.log")) == 7


def test_parse_reset_incomplete():
    with pytest.raises(LogicError):
        logic.parse_reset("RESET_UNKNOWNS 0\n")


def test_parse_reset_garbled():
    with pytest.raises(LogicError):
        logic.parse_reset("RESET_UNKNOWNS 0\nRESET_SAMPLES 3\nRESET DONE\nRESET_UNKN\n")
