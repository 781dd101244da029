# ------------------------------------------------------------------
# test_crossings.py  Tests of the corner crossing runner's readers
# ------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import CrossingError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "crossings"
CONFIG = Path("tests/cases/crossings/crossings.toml")
CORNER = "ss_0p665v_m40c"


@pytest.fixture
def config():
    return crossings.load_config(CONFIG)


# ---------------- configuration ----------------

def test_load_config_follows_include(config):
    assert [corner["name"] for corner in config["corners"]] == [CORNER, "tt_0p70v_25c"]
    assert {row["name"] for row in config["rows"]} == {
        "eq_short_interval", "kv_spread", "range_low", "range_low_wire2x"}


def test_crossing_corners_skip_included(config):
    assert crossings.crossing_corners(config) == [CORNER]
    locked = crossings.load_config(Path("tests/cases/crossings/limits.toml"))
    assert locked["own"] == ["tt_0p70v_25c"]


def test_crossing_corners_none():
    only_locked = {"corners": [{"name": "tt_0p70v_25c"}], "rows": [], "own": []}
    with pytest.raises(CrossingError):
        crossings.crossing_corners(only_locked)


@pytest.mark.parametrize("path", ["tests/cases/crossings/missing_include.toml",
                                  "tests/cases/crossings/absent.toml",
                                  "tests/cases/crossings/table_tune.md"])
def test_load_config_bad(path):
    with pytest.raises(CrossingError):
        crossings.load_config(Path(path))


def test_bench_rows_leave_out_doubled_wire(config):
    assert [row["name"] for row in crossings.bench_rows(config, "tune")] == ["kv_spread", "range_low"]
    assert [row["name"] for row in crossings.bench_rows(config, "eqcheck")] == ["eq_short_interval"]
    with pytest.raises(CrossingError):
        crossings.bench_rows(config, "pump")


# ---------------- signoff's table ----------------

def test_read_table_known():
    table = crossings.read_table(CASES / "table_tune.md")
    assert len(table) == 3
    assert table[2]["Worst"] == "2.4627"
    assert table[2]["Limit"] == "at most 1.45"
    assert table[2]["Status"] == "missed on the schematic"
    assert table[0]["Unit"] == "GHz"


@pytest.mark.parametrize("name", ["table_garbled.md", "absent.md", "command.log"])
def test_read_table_bad(name):
    with pytest.raises(CrossingError):
        crossings.read_table(CASES / name)


def test_judged_known(config):
    rows = crossings.bench_rows(config, "tune")
    results = crossings.judged(crossings.read_table(CASES / "table_tune.md"), rows, CORNER)
    assert [(item["name"], item["value"], item["status"]) for item in results] == [
        ("kv_spread", "2.4627", "missed on the schematic"),
        ("range_low", "0.47659", "met on the schematic")]
    assert all(item["simulated"] for item in results)


def test_judged_not_measured(config):
    rows = crossings.bench_rows(config, "eqcheck")
    results = crossings.judged(crossings.read_table(CASES / "table_eqcheck_failed.md"), rows, CORNER)
    assert results[0]["simulated"] is False


def test_judged_wrong_corner(config):
    rows = crossings.bench_rows(config, "tune")
    with pytest.raises(CrossingError):
        crossings.judged(crossings.read_table(CASES / "table_other_corner.md"), rows, CORNER)


def test_judged_row_absent(config):
    rows = crossings.bench_rows(config, "eqcheck")
    with pytest.raises(CrossingError):
        crossings.judged(crossings.read_table(CASES / "table_tune.md"), rows, CORNER)


# ---------------- bench log ----------------

def test_read_figures_known():
    figures = crossings.read_figures(CASES / "command.log")
    assert figures == {"f_low_ghz": 0.476588, "kv_spread": 2.46269,
                       "trim_short_mv": -5.2, "cpu_s": 119.251}


@pytest.mark.parametrize("name", ["command_failed.log", "absent.log"])
def test_read_figures_bad(name):
    with pytest.raises(CrossingError):
        crossings.read_figures(CASES / name)


# ---------------- schedule ----------------

@pytest.mark.parametrize("jobs", [[(CORNER, "tune"), (CORNER, "eqcheck")],
                                  [(CORNER, "eqcheck"), (CORNER, "tune")]])
def test_schedule_heavy_first(jobs):
    assert crossings.schedule(jobs)[0] == (CORNER, "eqcheck")


def test_schedule_too_heavy():
    with pytest.raises(CrossingError):
        crossings.schedule([(CORNER, "eqcheck")], slots=1)


def test_command_keeps_wire_load():
    words = crossings.command(CONFIG, CORNER, "pump", Path("build/x"))
    assert words[:4] == ["signoff", "sim", str(CONFIG), "pump"]
    assert words[words.index("--corner") + 1] == CORNER
    assert words[words.index("--at") + 1] == "wire_scale=1.0"
    assert words[words.index("-j") + 1] == "1"


# ---------------- whole summary ----------------

def fake_run(out, bench, table, log, code="1"):
    folder = out / CORNER / bench / "spec"
    (folder / bench / f"{CORNER}_wire_scale_1.0").mkdir(parents=True)
    shutil.copy(CASES / table, folder / "table.md")
    shutil.copy(CASES / log, folder / bench / f"{CORNER}_wire_scale_1.0" / "command.log")
    (out / CORNER / f"{bench}.rc").write_text(f"{code} 120.5\n")
    (out / "revision.txt").write_text("abc1234\n")


def test_main_records_missed_row(tmp_path):
    fake_run(tmp_path, "tune", "table_tune.md", "command.log")
    code = crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                           "--bench", "tune", "--summary-only"])
    text = (tmp_path / "summary.md").read_text()
    assert code == 0
    assert "| kv_spread | tune.kv_spread | 2.4627 |  | at most 1.45 | missed on the schematic |" in text
    assert "CPU time of the run: 120.5 s" in text
    assert "Revision abc1234, schematic" in text


def test_main_needs_revision(tmp_path):
    fake_run(tmp_path, "tune", "table_tune.md", "command.log")
    (tmp_path / "revision.txt").unlink()
    with pytest.raises(CrossingError):
        crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                        "--bench", "tune", "--summary-only"])


def test_revision_is_head():
    head = crossings.revision()
    assert len(head.split()[0]) >= 7
    assert set(head.split()[0]) <= set("0123456789abcdef")


def test_main_fails_on_unsimulated_run(tmp_path):
    fake_run(tmp_path, "tune", "table_tune.md", "command.log")
    fake_run(tmp_path, "eqcheck", "table_eqcheck_failed.md", "command_failed.log")
    code = crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                           "--bench", "tune", "--bench", "eqcheck", "--summary-only"])
    assert code == 1
    assert "Failed to simulate" in (tmp_path / "summary.md").read_text()


def test_main_fails_on_tool_exit(tmp_path):
    fake_run(tmp_path, "tune", "table_tune.md", "command.log", code="2")
    code = crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                           "--bench", "tune", "--summary-only"])
    assert code == 1


def test_main_unknown_corner(tmp_path):
    with pytest.raises(CrossingError):
        crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                        "--corner", "nokit_corner", "--summary-only"])


def test_main_missing_record(tmp_path):
    with pytest.raises(CrossingError):
        crossings.main(["--config", str(CONFIG), "--out", str(tmp_path),
                        "--bench", "tune", "--summary-only"])
