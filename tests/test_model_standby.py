# ------------------------------------------------------------------
# test_model_standby.py  Trim levels and analysis of the standby deck
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

ENV = {"vdd": 0.7}


def initial_levels(text):
    return {m.group(1): float(m.group(2)) for m in re.finditer(r"^\.ic v\((trim_[rf]\d)\)=(\S+)$", text, re.M)}


def test_droop_run_starts_both_trims_of_an_averager_together():
    levels = model.standby_levels("droop", 0.7)
    assert [levels[f"trim_r{k}"] for k in range(1, 5)] == pytest.approx([0.14, 0.28, 0.42, 0.56])
    for stage in range(1, 5):
        assert levels[f"trim_r{stage}"] == levels[f"trim_f{stage}"]
    assert initial_levels(model.standby_analysis("droop", ENV)) == pytest.approx(levels)


def test_split_run_starts_the_two_trims_apart_in_both_orders():
    levels = model.standby_levels("split", 0.7)
    gaps = [levels[f"trim_f{k}"] - levels[f"trim_r{k}"] for k in range(1, 5)]
    assert gaps == pytest.approx([0.42, -0.42, 0.14, -0.14])
    assert initial_levels(model.standby_analysis("split", ENV)) == pytest.approx(levels)


def test_preset_run_starts_every_trim_at_an_end():
    text = model.standby_analysis("preset", ENV)
    levels = initial_levels(text)
    assert len(levels) == 8
    assert {round(v, 3) for v in levels.values()} == {0.14, 0.56}
    for stage in range(1, 5):
        assert levels[f"trim_r{stage}"] == levels[f"trim_f{stage}"]
    assert re.search(r"^Veq_preset eq_preset 0 pwl\(0 0 ", text, re.M)


def test_droop_run_holds_the_preset_off_for_the_standby():
    text = model.standby_analysis("droop", ENV)
    assert re.search(r"^Veq_preset eq_preset 0 0$", text, re.M)
    stop = float(re.search(r"^\.tran \S+ (\S+) ", text, re.M).group(1))
    assert stop == pytest.approx(model.STANDBY_FIRST + model.STANDBY)
    assert "uic" in text and "method=gear" in text


def test_unknown_mode_fails():
    with pytest.raises(ValueError):
        model.standby_analysis("sweep", ENV)
    with pytest.raises(ValueError):
        model.standby_levels("sweep", 0.7)


def test_standby_params_carry_the_table_and_the_strongest_pull():
    standby = {"levels": [0.2, 0.4, 0.6], "rates": [100.0, -50.0, -300.0], "couplings": [4e4, 1e5, 2e4, 0.0],
               "preset_tau": 12e-9}
    params = model.standby_params(standby, 0.16e-12)
    assert params["trim_slope"] == pytest.approx(0.16e-9)
    assert params["trim_coupling"] == 1e5
    assert params["trim_droop_points"] == 3
    assert params["trim_droop_v_2"] == 0.6 and params["trim_droop_rate_1"] == -50.0
    assert params["trim_preset_tau"] == 12e-9
