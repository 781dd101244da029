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


# ---------------- trims ----------------

def with_droop(tmp_path, rate_r, rate_f):
    """model_tt.params with every trim drooping at one fixed rate for each edge."""
    text = re.sub(r"^trim_droop_rate_r_(\d) .*$", rf"trim_droop_rate_r_\1 {rate_r}",
                  (CASES / "model_tt.params").read_text(), flags=re.M)
    text = re.sub(r"^trim_droop_rate_f_(\d) .*$", rf"trim_droop_rate_f_\1 {rate_f}", text, flags=re.M)
    params = tmp_path / f"droop_{rate_r}_{rate_f}.params"
    params.write_text(text)
    return params


@pytest.mark.parametrize("rate_r, rate_f, droop", [(1000, -2000, -0.020), (3000, -2000, 0.030)])
def test_trim_droop_over_standby(model_image, tmp_path, rate_r, rate_f, droop):
    proc = run_model(model_image, with_droop(tmp_path, rate_r, rate_f), "+case=relock", "+fref=2e9",
                     "+standby=1e-5")
    assert proc.returncode == 0 and "MODEL DONE" in proc.stdout
    values = results(proc.stdout)
    assert values["trim_droop_v"] == pytest.approx(droop, abs=1e-4)
    assert values["wake_interval_s"] > 3e-12
    assert values["relock_equalised"] == 1
    assert values["relock_cycles"] > values["relock_lock_cycles"]
    assert values["assert_fails"] == 0


def test_relock_without_droop_keeps_the_intervals(model_image, tmp_path):
    proc = run_model(model_image, with_droop(tmp_path, 0, 0), "+case=relock", "+fref=2e9", "+standby=1e-5")
    values = results(proc.stdout)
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
