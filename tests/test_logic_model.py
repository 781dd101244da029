# ------------------------------------------------------------------
# test_logic_model.py  Model parameter reading and a known lock point
# ------------------------------------------------------------------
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

HELD_OFF = ("eq_gain", "eq_cycles", "eq_offset", "eq_cm", "trim_range", "inwin_window",
            "early_offset", "div_delay")


def partial(tmp_path):
    """model_tt.params with band 3 alone and no equaliser, monitor or divider."""
    lines = []
    for line in (CASES / "model_tt.params").read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name in HELD_OFF or (name.startswith("tune_d_") and not name.startswith("tune_d_3_")):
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
