# ------------------------------------------------------------------
# test_model_cap.py  Line load on vctrl and the model's capacitance
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"

PERIOD = 500e-12
CAP = 120e-15
STEP_AT = 4 * PERIOD
BEFORE = 3 * PERIOD
AFTER = 5 * PERIOD


def switching_load(cap=CAP, step=10e-3, leak=0.0, stop=6.1 * PERIOD, points=2400):
    """A load of cap under a vctrl step, with a periodic charge that swings
    far more than the step's and changes its shape with the step, on an
    uneven time axis."""
    grid = np.linspace(0.0, 1.0, points)
    time = stop * (grid + 0.02 * np.sin(2 * np.pi * 7 * grid) / (2 * np.pi * 7))
    rise = np.clip((time - STEP_AT) / 20e-12, 0.0, 1.0)
    volts = 0.33 + step * rise
    phase = 2 * np.pi * time / PERIOD
    ripple = (8e-15 + 3e-15 * rise) * np.sin(phase) + 2e-15 * np.cos(3 * phase + 0.4)
    charge = cap * volts + ripple + leak * time
    current = np.gradient(charge, time)
    return time, volts, current


def test_known_capacitance_through_the_ripple():
    time, volts, current = switching_load()
    assert model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD) == pytest.approx(CAP, rel=0.01)


def test_doubled_load_reads_double():
    time, volts, current = switching_load(cap=2 * CAP)
    assert model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD) == pytest.approx(2 * CAP, rel=0.01)


def test_step_down_reads_the_same_capacitance():
    time, volts, current = switching_load(step=-10e-3)
    assert model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD) == pytest.approx(CAP, rel=0.01)


def test_gate_leakage_is_taken_out():
    time, volts, current = switching_load(leak=2e-6)
    assert model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD) == pytest.approx(CAP, rel=0.01)


def test_swapped_current_sign_fails():
    time, volts, current = switching_load()
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, -current, BEFORE, AFTER, PERIOD)


def test_windows_that_overlap_or_leave_the_record_fail():
    time, volts, current = switching_load()
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, current, BEFORE, BEFORE + 0.5 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, current, BEFORE, 5.5 * PERIOD, PERIOD)
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, current, BEFORE, AFTER, -PERIOD)


def test_no_step_fails():
    time, volts, current = switching_load(step=0.0)
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "text"])
def test_missing_or_garbled_input_fails(damage):
    time, volts, current = switching_load()
    if damage == "missing":
        current = None
    elif damage == "nan":
        current = current.copy()
        current[900] = np.nan
    elif damage == "short":
        current = current[:-5]
    else:
        current = ["0.1u"] * time.size
    with pytest.raises(ValueError):
        model.step_capacitance(time, volts, current, BEFORE, AFTER, PERIOD)


# ---------------- line deck run ----------------

ENV = {"vdd": 0.7, "header": "header.spice", "netlist": "cells.spice"}


def write_run(workdir, p4_running=True):
    time, volts, current = switching_load()
    p4 = 0.35 + 0.35 * np.sin(2 * np.pi * time / PERIOD - 1.0)
    if not p4_running:
        p4[time > BEFORE] = 0.0
    rows = np.column_stack([time, volts, current, p4])
    np.savetxt(workdir / "vctrl_load.dat", rows, header=" time v(vctrl) i(vsense) v(p4)", comments="")


@pytest.fixture
def line_run(tmp_path, monkeypatch):
    decks = []

    def fake_run(text, workdir, name):
        decks.append(text)
        return "RXDLL_END", 1.5

    monkeypatch.setattr(spicerun, "run", fake_run)
    workdir = tmp_path / "model_line_load"
    workdir.mkdir()
    return dict(ENV, dir=tmp_path), workdir, decks


def test_line_run_reads_the_load_and_holds_the_step(line_run):
    env, workdir, decks = line_run
    write_run(workdir)
    cap, cpu = model.measure_line_load(env, 5, 0.335, PERIOD)
    assert cap == pytest.approx(CAP, rel=0.01)
    assert cpu == 1.5
    text = decks[0]
    assert "rxdll_line" in text and "spice/rxdll.sp" in text
    assert ".param vc_low=0.330000" in text and ".param vc_high=0.340000" in text
    assert ".param band0=1" in text and ".param band1=0" in text and ".param band2=1" in text
    assert f".param tstep={STEP_AT:.6e}" in text


def test_line_run_with_a_stopped_line_fails(line_run):
    env, workdir, _ = line_run
    write_run(workdir, p4_running=False)
    with pytest.raises(spicerun.SimulationError):
        model.measure_line_load(env, 3, 0.335, PERIOD)


def test_garbled_or_missing_line_data_fails(line_run):
    env, workdir, _ = line_run
    with pytest.raises(spicerun.SimulationError):
        model.measure_line_load(env, 3, 0.335, PERIOD)
    (workdir / "vctrl_load.dat").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(spicerun.SimulationError):
        model.measure_line_load(env, 3, 0.335, PERIOD)


def test_capacitance_adds_the_line_to_the_pump_deck(monkeypatch):
    monkeypatch.setattr(model, "measure_filter_cap", lambda env, levels: (1.793e-12, 4.0))
    seen = []

    def fake_line(env, band, vctrl, period):
        seen.append((band, vctrl, period))
        return 0.165e-12, 9.0

    monkeypatch.setattr(model, "measure_line_load", fake_line)
    cap, cpu = model.measure_cap({}, (0.29, 0.3455, 0.40), (6, 0.336, PERIOD))
    assert cap == pytest.approx(1.958e-12)
    assert cpu == 13.0
    assert seen == [(6, 0.336, PERIOD)]
    model.measure_cap({}, (0.29, 0.3455, 0.40))
    assert seen[-1] == (model.LOAD_BAND, 0.3455, 1 / model.TARGETS[1])
