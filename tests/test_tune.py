# ------------------------------------------------------------------
# test_tune.py  Tune bench runs and figures by wire load
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tune  # noqa: E402

VDD = 0.7
SWEEP_CPU, TRIM_CPU = 100.0, 30.0
TRIM_DELAYS = np.array([62.5, 66.5, 62.55, 62.45, 58.5])   # line delay / 4, ps


def sweep_delays(base_ps):
    # stage delay falling with vctrl, one row a band
    _, vmid, vhi = tune.window(VDD)
    half = vhi - vmid
    volts = np.array([vmid + p * half for p in tune.POINTS])
    return np.array([(base_ps + 6.0 * band) * np.exp(-3.0 * (volts - vmid)) for band in range(tune.BANDS)])


@pytest.fixture
def bench(tmp_path, monkeypatch):
    runs = []
    state = {"base_ps": 50.0}

    def simulate(env, settings, name):
        runs.append(name)
        return [], name, SWEEP_CPU if name == "tune_sweep" else TRIM_CPU

    def stage_delays(data, segments, vdd):
        return sweep_delays(state["base_ps"]).ravel() if data == "tune_sweep" else TRIM_DELAYS

    def start(wire_scale):
        env = {"vdd": VDD, "process": "tt", "wire_scale": wire_scale, "dir": tmp_path}
        monkeypatch.setattr(tune.sr, "corner", lambda: env)
        tune.main()

    monkeypatch.setattr(tune, "simulate", simulate)
    monkeypatch.setattr(tune, "stage_delays", stage_delays)
    monkeypatch.setattr(tune, "rise_time_ps", lambda data, segments, vdd: 14.0)
    monkeypatch.setattr(tune, "transistor_count", lambda env: 123)
    return start, runs, state


def printed(text):
    return {name: float(value) for name, _, value in
            (line.partition(" = ") for line in text.splitlines()) if value}


def test_trim_run_at_single_wire(bench, capsys):
    start, runs, _ = bench
    start(1.0)
    figures = printed(capsys.readouterr().out)
    assert runs == ["tune_sweep", "tune_trim"]
    assert figures["trim_ps_per_mv"] == pytest.approx(0.02)
    assert figures["trim_slow_ps"] == pytest.approx(16.0)
    assert figures["trim_fast_ps"] == pytest.approx(16.0)
    assert figures["p4_rise_ps"] == 14.0
    assert figures["cpu_s"] == SWEEP_CPU + TRIM_CPU


def test_no_trim_run_or_figures_at_double_wire(bench, capsys):
    start, runs, _ = bench
    start(2.0)
    out = capsys.readouterr()
    figures = printed(out.out)
    assert runs == ["tune_sweep"]
    assert not [name for name in figures if name.startswith("trim_") or name == "p4_rise_ps"]
    assert figures["cpu_s"] == SWEEP_CPU
    assert figures["preset_band_2g0"] == 2
    assert {"f_low_ghz", "f_high_ghz", "overlap_pct", "kv_spread"} <= set(figures)
    assert "no trim run" in out.err


@pytest.mark.parametrize("wire_scale", [1.0, 2.0])
def test_missing_2ghz_point_fails(bench, wire_scale):
    start, runs, state = bench
    state["base_ps"] = 80.0     # every band slower than 62.5 ps at vhi
    with pytest.raises(ValueError):
        start(wire_scale)
    assert "tune_trim" not in runs


def test_missing_wire_scale_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_WIRE_SCALE", raising=False)
    with pytest.raises(tune.sr.SimulationError):
        tune.sr.corner()
