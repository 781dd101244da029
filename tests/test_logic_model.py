# ------------------------------------------------------------------
# test_logic_model.py  Model parameter reading and a known lock point
# ------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "tb_model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-f", "model/rxdll.f",
                           "model/tb_model.sv"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return image


def run_model(image, params, *args):
    return subprocess.run(["vvp", "-n", str(image), f"+params={params}", *args],
                          capture_output=True, text=True)


def results(text):
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^RESULT (\S+) (\S+)$", text, re.M)}


# ---------------- known answer ----------------

def test_cold_lock_matches_band_table(model_image):
    # the band tables give band 3 at 0.341 V for 2.0 GHz at tt
    proc = run_model(model_image, CASES / "model_tt.params", "+case=cold", "+fref=2e9")
    assert proc.returncode == 0
    assert "MODEL DONE" in proc.stdout
    values = results(proc.stdout)
    assert values["band"] == 3
    assert values["vctrl"] == pytest.approx(0.341, abs=0.002)
    assert values["cold_lock_s"] < 1e-6
    assert values["assert_fails"] == 0


# ---------------- bad parameter files ----------------

def test_missing_parameter(model_image, tmp_path):
    text = (CASES / "model_tt.params").read_text()
    params = tmp_path / "short.params"
    params.write_text(re.sub(r"^cap\s.*$", "", text, flags=re.M))
    proc = run_model(model_image, params, "+case=cold")
    assert proc.returncode != 0
    assert "missing parameter cap" in proc.stdout + proc.stderr
    assert "MODEL DONE" not in proc.stdout


def test_garbled_parameter(model_image, tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text((CASES / "model_tt.params").read_text() + "leak one nanoamp\n")
    proc = run_model(model_image, params, "+case=cold")
    assert proc.returncode != 0
    assert "unreadable parameter line" in proc.stdout + proc.stderr


def test_missing_parameter_file(model_image, tmp_path):
    proc = run_model(model_image, tmp_path / "absent.params", "+case=cold")
    assert proc.returncode != 0
    assert "cannot open parameter file" in proc.stdout + proc.stderr


# ---------------- partial parameter files ----------------

HELD_OFF = ("eq_gain", "eq_cycles", "eq_offset", "eq_cm", "trim_range", "trim_slope",
            "trim_preset_tau", "trim_coupling", "trim_droop_points", "inwin_window",
            "early_offset", "div_delay")


def partial(tmp_path):
    """model_tt.params with band 3 alone and no equaliser, monitor or divider."""
    lines = []
    for line in (CASES / "model_tt.params").read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in HELD_OFF or name.startswith("trim_droop_") or (
                name.startswith("tune_d_") and not name.startswith("tune_d_3_")):
            continue
        lines.append(line)
    params = tmp_path / "partial.params"
    params.write_text("\n".join(lines) + "\n")
    return params


def held_step(*args, band=3):
    return ["+case=step", "+fref=1.6e9", "+step=0", "+cycles=20", f"+band={band}", "+vctrl=0.279",
            "+settle=0", *args]


def test_held_step_from_a_partial_file(model_image, tmp_path):
    proc = run_model(model_image, partial(tmp_path), *held_step("+hold_eq=1"))
    assert proc.returncode == 0, proc.stdout
    assert "MODEL DONE" in proc.stdout
    errors = [float(m.group(1)) for m in re.finditer(r"^TRACE \d+ (\S+)$", proc.stdout, re.M)]
    # four stages of 83.333 ps against half of 625 ps, P4 late
    assert errors[0] == pytest.approx(20.833e-12, abs=0.01e-12)
    assert 0 < errors[1] < errors[0]
    assert len(errors) == 20


@pytest.mark.parametrize("args, message", [
    (held_step(), "equaliser runs but its parameters were left out"),
    (held_step("+hold_eq=1", band=2), "band 2 has no tuning table"),
    (["+case=cold"], "the logic needs the monitor and divider parameters"),
])
def test_partial_file_refuses_a_left_out_block(model_image, tmp_path, args, message):
    proc = run_model(model_image, partial(tmp_path), *args)
    assert proc.returncode != 0
    assert message in proc.stdout + proc.stderr
    assert "MODEL DONE" not in proc.stdout


# ---------------- trims ----------------

def with_droop(tmp_path, rate, coupling):
    """model_tt.params with every trim drifting at one rate and the two
    trims of a stage pulled together with the given coupling."""
    text = re.sub(r"^trim_droop_rate_(\d) .*$", rf"trim_droop_rate_\1 {rate}",
                  (CASES / "model_tt.params").read_text(), flags=re.M)
    text = re.sub(r"^trim_coupling .*$", f"trim_coupling {coupling}", text, flags=re.M)
    params = tmp_path / f"droop_{rate}_{coupling}.params"
    params.write_text(text)
    return params


def relock_values(image, params):
    proc = run_model(image, params, "+case=relock", "+fref=2e9", "+standby=1e-5")
    assert proc.returncode == 0 and "MODEL DONE" in proc.stdout
    return results(proc.stdout)


@pytest.mark.parametrize("rate", [1000, -2000])
def test_trim_drift_over_standby(model_image, tmp_path, rate):
    # every trim moves alike, so the intervals keep their spacing
    values = relock_values(model_image, with_droop(tmp_path, rate, 0))
    assert values["trim_droop_v"] == pytest.approx(rate * 1e-5, abs=1e-4)
    assert values["wake_interval_s"] < 3e-12
    assert values["assert_fails"] == 0


def test_trims_pulled_together_over_standby(model_image, tmp_path):
    # stage 1 holds 0.8 of the range with both signs, about 180 mV apart at
    # tt, and 1e5 /s closes 1 - exp(-2) of that gap over 10 us
    values = relock_values(model_image, with_droop(tmp_path, 0, 1e5))
    params = dict(line.split()[:2] for line in (CASES / "model_tt.params").read_text().splitlines()
                  if line.strip() and not line.startswith("#"))
    gap = 2 * 0.8 * float(params["trim_range"]) / float(params["trim_slope"])
    assert abs(values["trim_droop_v"]) == pytest.approx(gap / 2 * (1 - math.exp(-2.0)), rel=0.02)
    assert values["wake_interval_s"] > 3e-12
    assert values["relock_equalised"] == 1
    assert values["relock_cycles"] > values["relock_lock_cycles"]
    assert values["assert_fails"] == 0


def test_relock_without_droop_keeps_the_intervals(model_image, tmp_path):
    values = relock_values(model_image, with_droop(tmp_path, 0, 0))
    assert values["trim_droop_v"] == pytest.approx(0.0, abs=1e-6)
    assert values["wake_interval_s"] < 3e-12
    assert values["relock_cycles"] == values["relock_lock_cycles"]


@pytest.mark.parametrize("side", ["low", "high"])
def test_cold_lock_with_every_trim_at_one_end(model_image, side):
    proc = run_model(model_image, CASES / "model_tt.params", "+case=cold", "+fref=2e9", f"+trims={side}")
    assert proc.returncode == 0 and "MODEL DONE" in proc.stdout
    values = results(proc.stdout)
    assert values["band"] == 3
    assert values["cold_lock_s"] < 1e-6
    assert values["assert_fails"] == 0


def test_cold_lock_with_an_unknown_trim_end_fails(model_image):
    proc = run_model(model_image, CASES / "model_tt.params", "+case=cold", "+trims=middle")
    assert proc.returncode != 0
    assert "MODEL DONE" not in proc.stdout
