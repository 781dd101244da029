# ------------------------------------------------------------------
# test_modelfit.py  Known-answer tests of the model fit arithmetic
# ------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402
import modelfit  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
VOLTS = [0.28, 0.31, 0.35, 0.38]
TRIM_LEVELS = [0.15, 0.27, 0.39, 0.51]
TRIM_RATES = [2010.0, 1320.0, -1340.0, -2990.0]


def table():
    """Eight bands, each 1.25 times slower than the last, falling 2:1 over the volts."""
    base = np.array([60, 50, 40, 30]) * PS
    return np.array([base * 1.25 ** b for b in range(8)])


def params():
    values = {
        "vdd": 0.7, "tune_points": 4, "icp_up": 200e-6, "icp_dn": 199e-6, "cap": 2e-12,
        "qnet": -2e-17, "pfd_overlap": 25e-12, "leak": -1e-9, "vlo": 0.28, "vmid": 0.33,
        "vhi": 0.38, "inwin_window": 10e-12, "early_offset": -0.5e-12, "eq_gain": 0.27,
        "eq_cycles": 8, "eq_offset": 0.2e-12, "eq_cm": 0.4, "trim_range": 18e-12,
        "div_delay": 60e-12, "preset_tau": 4e-9, "trim_slope": 160e-12,
        "trim_preset_tau": 12e-9, "trim_coupling": 4e4, "trim_droop_points": 4,
    }
    for i, v in enumerate(VOLTS):
        values[f"tune_v_{i}"] = v
        for b in range(8):
            values[f"tune_d_{b}_{i}"] = float(table()[b, i])
    for i, (v, rate) in enumerate(zip(TRIM_LEVELS, TRIM_RATES)):
        values[f"trim_droop_v_{i}"] = v
        values[f"trim_droop_rate_{i}"] = rate
    return values


# ---------------- parameter file ----------------

def test_parameter_file_round_trip():
    text = modelfit.parameter_text(params())
    assert "tune_points 4\n" in text and "eq_cycles 8\n" in text
    back = modelfit.read_parameters(text)
    assert back.keys() == params().keys()
    for name, value in params().items():
        assert back[name] == pytest.approx(value, rel=1e-8)


def test_parameter_file_reads_the_committed_case():
    back = modelfit.read_parameters((CASES / "modelfit_tt.params").read_text())
    assert back["tune_points"] == 4
    assert back["icp_up"] == pytest.approx(191.4e-6)
    assert back["tune_d_7_0"] > back["tune_d_0_0"]


@pytest.mark.parametrize("change", [
    {"cap": -2e-12}, {"icp_dn": 0.0}, {"vlo": 0.34}, {"vhi": 0.75}, {"eq_gain": 2.5},
    {"eq_cycles": 7.5}, {"eq_cm": 1.0}, {"tune_points": 2}, {"leak": math.nan},
    {"tune_v_2": 0.30}, {"tune_d_3_1": 70 * PS}, {"tune_d_0_0": -1.0}, {"extra": 1.0},
    {"trim_range": "18p"}, {"trim_slope": 0.0}, {"trim_droop_points": 1}, {"trim_droop_v_1": 0.10},
    {"trim_droop_v_3": 0.9}, {"trim_droop_rate_4": 1.0}, {"trim_preset_tau": -1e-9},
    {"trim_coupling": -1.0}, {"trim_coupling": 1e11},
])
def test_parameter_check_catches_bad_values(change):
    values = params()
    values.update(change)
    with pytest.raises(ValueError):
        modelfit.parameter_text(values)


def test_parameter_check_catches_a_missing_name():
    values = params()
    del values["preset_tau"]
    with pytest.raises(ValueError):
        modelfit.parameter_text(values)
    values = params()
    del values["tune_d_7_3"]
    with pytest.raises(ValueError):
        modelfit.parameter_text(values)
    values = params()
    del values["trim_droop_rate_2"]
    with pytest.raises(ValueError):
        modelfit.parameter_text(values)


def partial_params():
    """Band 3 alone, with the equaliser, monitor and divider left out."""
    values = params()
    for name in list(values):
        if (name in sum(modelfit.HELD_OFF, ()) or name.startswith("trim_droop_")
                or (name.startswith("tune_d_") and not name.startswith("tune_d_3_"))):
            del values[name]
    return values


def test_partial_parameter_file_round_trip():
    text = modelfit.parameter_text(partial_params(), partial=True)
    assert "eq_gain" not in text and "div_delay" not in text and "tune_d_2_0" not in text
    assert "tune_d_3_3 " in text and "preset_tau " in text
    back = modelfit.read_parameters(text, partial=True)
    assert back.keys() == partial_params().keys()
    with pytest.raises(ValueError):
        modelfit.read_parameters(text)


@pytest.mark.parametrize("add, remove", [
    ({"eq_gain": 0.27}, ()), ({"inwin_window": 10e-12}, ()), ({}, ("tune_d_3_2",)),
    ({"tune_d_5_0": 80 * PS}, ()), ({}, ("icp_up",)), ({}, ("preset_tau",)), ({"cap": -2e-12}, ()),
])
def test_partial_parameter_check_catches_a_part(add, remove):
    values = partial_params()
    values["div_delay"] = 60e-12
    modelfit.parameter_text(values, partial=True)
    values.update(add)
    for name in remove:
        del values[name]
    with pytest.raises(ValueError):
        modelfit.parameter_text(values, partial=True)


def test_partial_parameter_check_needs_a_band():
    values = {k: v for k, v in partial_params().items() if not k.startswith("tune_d_")}
    with pytest.raises(ValueError):
        modelfit.parameter_text(values, partial=True)


@pytest.mark.parametrize("line", [
    "cap 2p", "cap", "cap 2e-12 F", "Cap 2e-12", "cap 2e-12e3", "cap =2e-12",
])
def test_garbled_parameter_line_fails(line):
    text = modelfit.parameter_text(params()).replace("cap 2e-12", line)
    with pytest.raises(ValueError):
        modelfit.read_parameters(text)


def test_repeated_parameter_line_fails():
    text = modelfit.parameter_text(params())
    with pytest.raises(ValueError):
        modelfit.read_parameters(text + "cap 3e-12\n")


# ---------------- model output ----------------

GOOD = """RESULT cold_lock_s 3.010000e-07
RESULT band 3
TRACE 0 4.0e-11
TRACE 1 3.5e-11
RESULT assert_fails 0
MODEL DONE
"""


def test_model_output_reads_results_and_trace():
    results, cycles, errors = modelfit.read_model_output(GOOD, ("cold_lock_s", "band"))
    assert results["cold_lock_s"] == pytest.approx(301e-9)
    assert results["band"] == 3
    assert list(cycles) == [0, 1]
    assert errors[1] == pytest.approx(35e-12)


def test_model_output_keeps_the_last_of_a_repeated_result():
    results, _, _ = modelfit.read_model_output(GOOD.replace("MODEL DONE", "RESULT band 4\nMODEL DONE"))
    assert results["band"] == 4


def test_model_output_reads_the_committed_log():
    results, _, errors = modelfit.read_model_output((CASES / "model_step.log").read_text(), ("band",))
    assert results["band"] == 3
    assert errors.size == 60 and errors[0] > errors[-1] > 0


@pytest.mark.parametrize("text, required", [
    (GOOD.replace("RESULT band 3\n", ""), ("band",)),
    (GOOD.replace("MODEL DONE\n", ""), ()),
    (GOOD + "ASSERT FAIL 1.0e-06 vctrl outside the window\n", ()),
    ("ASSERT FAIL 1.0e-06 phase error\n" + GOOD, ()),
    (GOOD.replace("RESULT band 3", "RESULT band three"), ()),
    (GOOD.replace("RESULT band 3", "RESULT band 3 4"), ()),
    (GOOD.replace("TRACE 1 3.5e-11", "TRACE x 3.5e-11"), ()),
    (GOOD.replace("TRACE 1 3.5e-11", "TRACE 0 3.5e-11"), ()),
    ("", ()),
    (None, ()),
])
def test_model_output_failures(text, required):
    with pytest.raises(modelfit.ModelError):
        modelfit.read_model_output(text, required)


# ---------------- worst of ----------------

@pytest.mark.parametrize("values", [{"a": 1.0, "b": 3.0, "c": 2.0}, {"c": 2.0, "b": 3.0, "a": 1.0}])
def test_worst_in_both_orders(values):
    assert modelfit.worst(values, "max") == ("b", 3.0)
    assert modelfit.worst(values, "min") == ("a", 1.0)


@pytest.mark.parametrize("values, mode", [({}, "max"), ({"a": math.nan}, "max"), ({"a": None}, "min"),
                                          ({"a": 1.0}, "mean")])
def test_worst_bad_input(values, mode):
    with pytest.raises(ValueError):
        modelfit.worst(values, mode)


@pytest.mark.parametrize("values, answer", [([1e-9, -3e-9, 2e-9], -3e-9), ([-1e-9, 3e-9, -2e-9], 3e-9)])
def test_worst_signed_keeps_sign(values, answer):
    assert modelfit.worst_signed(values) == answer
    assert modelfit.worst_signed(values[::-1]) == answer


# ---------------- tuning table ----------------

def test_delay_interpolates_log_linearly():
    assert modelfit.delay_at(VOLTS, table()[0], 0.31) == pytest.approx(50 * PS)
    between = modelfit.delay_at(VOLTS, table()[0], 0.33)
    assert between == pytest.approx(math.sqrt(50 * 40) * PS)
    assert modelfit.frequency_at(VOLTS, table()[0], 0.31) == pytest.approx(1 / (8 * 50 * PS))


@pytest.mark.parametrize("vctrl", [0.27, 0.39, math.nan])
def test_delay_outside_the_table_fails(vctrl):
    with pytest.raises(ValueError):
        modelfit.delay_at(VOLTS, table()[0], vctrl)


def test_search_band_picks_the_fastest_late_band():
    # T/8 is 62.5 ps at 2 GHz; at 0.33 V band b is 44.7 * 1.25^b ps
    assert modelfit.search_band(VOLTS, table(), 0.33, 2.0e9) == 2
    # a slower reference needs a slower band, a faster one a faster band
    assert modelfit.search_band(VOLTS, table(), 0.33, 1.6e9) == 3
    assert modelfit.search_band(VOLTS, table(), 0.33, 3.0e9) == 0
    # nothing reads late: the slowest band is kept
    assert modelfit.search_band(VOLTS, table(), 0.33, 0.5e9) == 7


def test_edge_frequencies_span_the_band():
    low, high = modelfit.edge_frequencies(VOLTS, table(), 0, 0.28, 0.38, 0.0)
    assert low == pytest.approx(1 / (8 * 60 * PS))
    assert high == pytest.approx(1 / (8 * 30 * PS))
    inner_low, inner_high = modelfit.edge_frequencies(VOLTS, table(), 0, 0.28, 0.38, 0.1)
    assert low < inner_low < inner_high < high
    with pytest.raises(ValueError):
        modelfit.edge_frequencies(VOLTS, table(), 0, 0.38, 0.28, 0.1)


def test_window_locks_pick_both_edges():
    # at 2 GHz, T/8 = 62.5 ps: band 1 locks at 0.31 V, band 2 at 0.35 V and band 3 near 0.37 V
    low, high = modelfit.window_locks(VOLTS, table(), 2.0e9, 0.28, 0.38)
    assert (low[0], high[0]) == (1, 3)
    assert low[1] == pytest.approx(0.31)
    assert 0.28 <= low[1] < high[1] <= 0.38
    assert modelfit.delay_at(VOLTS, table()[low[0]], low[1]) == pytest.approx(62.5 * PS, rel=1e-9)
    assert modelfit.delay_at(VOLTS, table()[high[0]], high[1]) == pytest.approx(62.5 * PS, rel=1e-9)
    assert modelfit.window_locks(VOLTS, table(), 0.3e9, 0.28, 0.38) is None


# ---------------- loop figures ----------------

def step_trace(decay, start=40 * PS, offset=0.0, cycles=100):
    return offset + start * decay ** np.arange(cycles)


def test_step_bandwidth_known_answer():
    bw, decay = modelfit.step_bandwidth(step_trace(0.88), 2.0e9, PS, 16)
    assert decay == pytest.approx(0.88, abs=1e-4)
    assert bw == pytest.approx(measure.bandwidth_3db(0.88, 2.0e9), rel=1e-3)
    # a decay twice as fast gives about twice the bandwidth
    bw_fast, _ = modelfit.step_bandwidth(step_trace(0.88 ** 2), 2.0e9, PS, 16)
    assert 1.8 < bw_fast / bw < 2.3


def test_step_bandwidth_removes_a_static_offset():
    bw, decay = modelfit.step_bandwidth(step_trace(0.88, offset=3 * PS), 2.0e9, PS, 16)
    assert decay == pytest.approx(0.88, abs=1e-3)
    negative, _ = modelfit.step_bandwidth(-step_trace(0.88, offset=3 * PS), 2.0e9, PS, 16)
    assert negative == pytest.approx(bw, rel=1e-3)


def test_step_bandwidth_ripple_in_either_phase():
    ripple = 60e-15 * (-1.0) ** np.arange(100)
    true = measure.bandwidth_3db(0.85, 2.0e9)
    one, _ = modelfit.step_bandwidth(step_trace(0.85) + ripple, 2.0e9, PS, 16)
    other, _ = modelfit.step_bandwidth(step_trace(0.85) - ripple, 2.0e9, PS, 16)
    assert abs(one - other) < 0.01 * true
    assert one == pytest.approx(true, rel=0.005)
    assert other == pytest.approx(true, rel=0.005)


def test_step_bandwidth_leaves_out_the_first_cycle():
    errors = step_trace(0.88)
    errors[0] = 60 * PS
    _, decay = modelfit.step_bandwidth(errors, 2.0e9, PS, 16)
    assert decay == pytest.approx(0.88, abs=1e-6)


GARBLED = step_trace(0.88)
GARBLED[30] = float("nan")


@pytest.mark.parametrize("errors", [step_trace(1.02), np.full(100, 5 * PS), step_trace(0.88)[:20], [],
                                    GARBLED, step_trace(0.99), None])
def test_step_bandwidth_bad_input(errors):
    with pytest.raises(ValueError):
        modelfit.step_bandwidth(errors, 2.0e9, PS, 16)


# ---------------- model against transistors ----------------

# Normalised: 1, 0.5, 0.25, 0.125 against 1, 0.55, 0.3, 0, so 12.5 % apart at
# most, and 5 % over the first three cycles
MEASURED = np.array([40.5, 20.5, 10.5, 5.5]) * PS
MODELLED = np.array([42.0, 24.0, 14.0, 2.0]) * PS


def test_settled_value_known_answer():
    assert modelfit.settled_value(step_trace(0.88, offset=3 * PS), 16) == pytest.approx(3 * PS, abs=0.01 * PS)
    with pytest.raises(ValueError):
        modelfit.settled_value(step_trace(0.99), 16)
    with pytest.raises(ValueError):
        modelfit.settled_value(step_trace(0.88)[:20], 16)


def test_normalised_response_known_answer():
    assert modelfit.normalised_response(MEASURED, 0.5 * PS) == pytest.approx([1, 0.5, 0.25, 0.125])
    assert modelfit.normalised_response(-MEASURED, -0.5 * PS) == pytest.approx([1, 0.5, 0.25, 0.125])
    with pytest.raises(ValueError):
        modelfit.normalised_response(MEASURED, MEASURED[0])


def test_response_difference_known_answer():
    assert modelfit.response_difference_pct(MEASURED, MODELLED, 0.5 * PS, 2 * PS, 4) == pytest.approx(12.5)
    assert modelfit.response_difference_pct(MODELLED, MEASURED, 2 * PS, 0.5 * PS, 4) == pytest.approx(12.5)
    assert modelfit.response_difference_pct(MEASURED, MODELLED, 0.5 * PS, 2 * PS, 3) == pytest.approx(5.0)
    # a step of the other sign, with the same shape, agrees
    assert modelfit.response_difference_pct(-MEASURED, -MODELLED, -0.5 * PS, -2 * PS, 4) == pytest.approx(12.5)


def test_response_difference_scale_free():
    # twice the step with the same shape gives the same answer
    assert modelfit.response_difference_pct(MEASURED, 2 * MODELLED, 0.5 * PS, 4 * PS, 4) == pytest.approx(12.5)


@pytest.mark.parametrize("measured, modelled, finals, cycles", [
    (MEASURED, -MODELLED, (0.5 * PS, -2 * PS), 4),
    (MEASURED, MODELLED[:3], (0.5 * PS, 2 * PS), 4),
    (MEASURED, MODELLED, (0.5 * PS, 2 * PS), 0),
    (MEASURED, MODELLED, (math.nan, 2 * PS), 4),
    (MEASURED, MODELLED, (0.5 * PS, MODELLED[0]), 4),
    ([], MODELLED, (0.5 * PS, 2 * PS), 4),
    (["a"] * 4, MODELLED, (0.5 * PS, 2 * PS), 4),
])
def test_response_difference_bad_input(measured, modelled, finals, cycles):
    with pytest.raises(ValueError):
        modelfit.response_difference_pct(measured, modelled, finals[0], finals[1], cycles)


def test_bandwidth_difference_known_answer():
    assert modelfit.bandwidth_difference_pct(40e6, 30e6) == pytest.approx(25.0)
    assert modelfit.bandwidth_difference_pct(40e6, 50e6) == pytest.approx(25.0)
    assert modelfit.bandwidth_difference_pct(30e6, 40e6) == pytest.approx(100 / 3)
    for bad in [(0.0, 30e6), (40e6, -1.0), (math.nan, 30e6), ("fast", 30e6)]:
        with pytest.raises(ValueError):
            modelfit.bandwidth_difference_pct(*bad)


def test_agreement_takes_the_larger():
    assert modelfit.agreement_pct(12.0, 7.0) == 12.0
    assert modelfit.agreement_pct(7.0, 12.0) == 12.0
    for bad in [(-1.0, 5.0), (5.0, math.nan), (None, 5.0)]:
        with pytest.raises(ValueError):
            modelfit.agreement_pct(*bad)


@pytest.mark.parametrize("sign", [1, -1])
def test_capacitance_known_answer(sign):
    time = np.linspace(0, 2e-9, 401)
    current = sign * 190e-6 * np.ones(time.size)
    volts = 0.3 + sign * 190e-6 / 2e-12 * time
    assert modelfit.capacitance(time, volts, current, 0.5e-9, 1.5e-9) == pytest.approx(2e-12)
    assert modelfit.capacitance(time, volts, 2 * current, 0.5e-9, 1.5e-9) == pytest.approx(4e-12)


def test_capacitance_bad_input():
    time = np.linspace(0, 2e-9, 401)
    volts = 0.3 + 95e6 * time
    with pytest.raises(ValueError):
        modelfit.capacitance(time, volts, -190e-6 * np.ones(time.size), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        modelfit.capacitance(time, np.full(time.size, 0.3), 190e-6 * np.ones(time.size), 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        modelfit.capacitance(time, volts, 190e-6 * np.ones(time.size), 1.5e-9, 2.5e-9)


def test_droop_sign_and_size():
    assert modelfit.droop(-3e-9, 10e-6, 2.3e-12) == pytest.approx(-13.04e-3, rel=1e-3)
    assert modelfit.droop(1e-9, 10e-6, 2e-12) == pytest.approx(5e-3)
    with pytest.raises(ValueError):
        modelfit.droop(1e-9, -1e-6, 2e-12)
    with pytest.raises(ValueError):
        modelfit.droop(1e-9, 1e-6, 0.0)


def test_equaliser_gain_is_the_product():
    assert modelfit.equaliser_gain(1.46, 0.185) == pytest.approx(0.2701)
    assert modelfit.equaliser_gain(-1.46, 0.185) < 0
    with pytest.raises(ValueError):
        modelfit.equaliser_gain("1.46", None)


@pytest.mark.parametrize("rest, start", [(0.002, 0.04), (-0.003, -0.05)])
def test_approach_gain_known_answer(rest, start):
    values = rest + (start - rest) * 0.6 ** np.arange(4)
    assert modelfit.approach_gain(values) == pytest.approx(0.4)
    assert modelfit.approach_gain(values[:3]) == pytest.approx(0.4)


@pytest.mark.parametrize("values", [[0.04, 0.04, 0.04], [0.04, 0.02], [0.01, 0.02, 0.04],
                                    [0.04, 0.0, 0.04], [0.04, np.nan, 0.01]])
def test_approach_gain_bad_input(values):
    with pytest.raises(ValueError):
        modelfit.approach_gain(values)


def test_update_cycles_counts_whole_cycles():
    period = 500 * PS
    times = 1e-9 + np.arange(6) * 8 * period
    assert modelfit.update_cycles(times, period) == 8
    assert modelfit.update_cycles(times, 2 * period) == 4
    with pytest.raises(ValueError):
        modelfit.update_cycles(times, 3 * period)
    assert modelfit.update_cycles(times[:2], period) == 8
    with pytest.raises(ValueError):
        modelfit.update_cycles(times[:1], period)


def test_settle_tau_known_answer():
    time = np.linspace(0, 40e-9, 2001)
    values = 0.33 - 0.1 * np.exp(-time / 4e-9)
    assert modelfit.settle_tau(time, values) == pytest.approx(4e-9, rel=1e-3)
    assert modelfit.settle_tau(time, 0.66 - values) == pytest.approx(4e-9, rel=1e-3)
    longer = np.linspace(0, 80e-9, 2001)
    assert modelfit.settle_tau(longer, 0.33 - 0.1 * np.exp(-longer / 8e-9)) == pytest.approx(8e-9, rel=1e-2)


@pytest.mark.parametrize("values", [np.full(100, 0.33), 0.33 + 0.1 * np.exp(np.linspace(0, 2, 100)),
                                    np.linspace(0.2, 0.33, 3)])
def test_settle_tau_bad_input(values):
    with pytest.raises(ValueError):
        modelfit.settle_tau(np.linspace(0, 40e-9, values.size), values)



# ---------------- trims in standby ----------------

def test_droop_table_known_answer_in_both_orders():
    time = np.linspace(0, 10e-6, 1001)
    rising = 0.15 + 2000.0 * time           # +20 mV over the standby
    falling = 0.45 - 3000.0 * time          # -30 mV
    for waves in ([rising, falling], [falling, rising]):
        levels, rates, droops = modelfit.droop_table(time, waves, 0.0, 10e-6)
        assert levels == pytest.approx([0.16, 0.435])
        assert rates == pytest.approx([2000.0, -3000.0])
        assert droops == pytest.approx([0.02, -0.03])
    levels, rates, _ = modelfit.droop_table(time, [rising, falling], 5e-6, 10e-6)
    assert levels[0] == pytest.approx(0.165)
    assert rates[1] == pytest.approx(-3000.0)


@pytest.mark.parametrize("waves, start, stop", [
    ([np.full(11, 0.2)], 0.0, 1e-6),
    ([np.full(11, 0.2), np.full(11, 0.2)], 0.0, 1e-6),
    ([np.full(11, 0.2), np.full(10, 0.3)], 0.0, 1e-6),
    ([np.full(11, 0.2), np.full(11, np.nan)], 0.0, 1e-6),
    ([np.full(11, 0.2), np.full(11, 0.3)], 0.0, 2e-6),
])
def test_droop_table_bad_input(waves, start, stop):
    with pytest.raises(ValueError):
        modelfit.droop_table(np.linspace(0, 1e-6, 11), waves, start, stop)


def test_pair_droop_drift_known_answer():
    levels = [0.1, 0.6]
    assert modelfit.pair_droop(levels, [1000.0, 1000.0], 0.0, 0.3, 0.4, 10e-6) == pytest.approx((0.31, 0.41))
    assert modelfit.pair_droop(levels, [-1000.0, -1000.0], 0.0, 0.4, 0.3, 10e-6) == pytest.approx((0.39, 0.29))
    # the rate held at the table's end outside it
    assert modelfit.pair_droop(levels, [500.0, 2000.0], 0.0, 0.7, 0.05, 10e-6) == pytest.approx((0.72, 0.055))
    # a rate that grows with the level: v' = 1e4 (v - 0.1)
    rising, _ = modelfit.pair_droop(levels, [0.0, 5000.0], 0.0, 0.2, 0.2, 100e-6, steps=20000)
    assert rising - 0.2 == pytest.approx(0.1 * (math.exp(1.0) - 1), rel=1e-3)


@pytest.mark.parametrize("start_r, start_f", [(0.2, 0.4), (0.4, 0.2)])
def test_pair_droop_coupling_pulls_together(start_r, start_f):
    rising, falling = modelfit.pair_droop([0.1, 0.6], [0.0, 0.0], 1e5, start_r, start_f, 10e-6)
    assert rising + falling == pytest.approx(0.6)
    assert falling - rising == pytest.approx((start_f - start_r) * math.exp(-2.0))


@pytest.mark.parametrize("coupling", [3e4, 2e5])
@pytest.mark.parametrize("start_r, start_f", [(0.14, 0.56), (0.56, 0.14)])
def test_pair_coupling_recovers_the_coupling(coupling, start_r, start_f):
    levels, rates = TRIM_LEVELS, TRIM_RATES
    end_r, end_f = modelfit.pair_droop(levels, rates, coupling, start_r, start_f, 10e-6, steps=400)
    found = modelfit.pair_coupling(levels, rates, (start_r, end_r), (start_f, end_f), 10e-6)
    assert found == pytest.approx(coupling, rel=1e-3)


def test_closing_time_known_answer_in_both_signs():
    time = np.linspace(0, 10e-6, 10001)
    gap = 0.4 * np.exp(-time / 1e-6)
    for sign in (1, -1):
        assert modelfit.closing_time(time, sign * gap, 0.0, 10e-6, 0.1) == pytest.approx(1e-6 * math.log(10), rel=1e-3)
    assert modelfit.closing_time(time, gap, 1e-6, 10e-6, 0.5) == pytest.approx(1e-6 + 1e-6 * math.log(2), rel=1e-3)
    assert modelfit.closing_time(time, 0.4 - 0.01 * time / 10e-6, 0.0, 10e-6, 0.1) == 10e-6


@pytest.mark.parametrize("args", [
    (np.zeros(11), 0.0, 1e-6, 0.1), (np.ones(11), 0.0, 2e-6, 0.1), (np.ones(11), 0.0, 1e-6, 1.5),
    (np.ones(10), 0.0, 1e-6, 0.1),
])
def test_closing_time_bad_input(args):
    with pytest.raises(ValueError):
        modelfit.closing_time(np.linspace(0, 1e-6, 11), *args)


def test_pair_coupling_limits():
    levels, rates = [0.1, 0.6], [0.0, 0.0]
    assert modelfit.pair_coupling(levels, rates, (0.2, 0.19), (0.4, 0.41), 10e-6) == 0.0
    assert modelfit.pair_coupling(levels, rates, (0.2, 0.3), (0.4, 0.3), 10e-6) == modelfit.MAX_COUPLING
    with pytest.raises(ValueError):
        modelfit.pair_coupling(levels, rates, (0.3, 0.3), (0.3, 0.3), 10e-6)
    with pytest.raises(ValueError):
        modelfit.pair_coupling(levels, rates, (0.2, np.nan), (0.4, 0.3), 10e-6)


@pytest.mark.parametrize("args", [
    ([0.1, 0.6], [1000.0], 0.0, 0.3, 0.3, 1e-6), ([0.6, 0.1], [1.0, 2.0], 0.0, 0.3, 0.3, 1e-6),
    ([0.1, 0.6], [1.0, 2.0], 0.0, 0.3, 0.3, -1e-6), ([0.1, 0.6], [1.0, np.nan], 0.0, 0.3, 0.3, 1e-6),
    ([0.1, 0.6], [1.0, 2.0], -1.0, 0.3, 0.3, 1e-6),
])
def test_pair_droop_bad_input(args):
    with pytest.raises(ValueError):
        modelfit.pair_droop(*args)

# ---------------- monitor sweep ----------------

OFFSETS = np.arange(-24, 25, 2) * PS


def test_window_edges_known_answer():
    flags = ((OFFSETS > -11 * PS) & (OFFSETS < 9 * PS)).astype(int)
    low, high = modelfit.window_edges(OFFSETS, flags)
    assert low == pytest.approx(-11 * PS)
    assert high == pytest.approx(9 * PS)


@pytest.mark.parametrize("flags", [
    np.zeros(OFFSETS.size), (OFFSETS < 9 * PS), (OFFSETS > -11 * PS),
    (np.abs(OFFSETS) < 10 * PS) & (OFFSETS != 0), np.full(OFFSETS.size, 2),
])
def test_window_edges_bad_input(flags):
    with pytest.raises(ValueError):
        modelfit.window_edges(OFFSETS, np.asarray(flags).astype(int))


def test_early_threshold_known_answer_and_sign():
    assert modelfit.early_threshold(OFFSETS, (OFFSETS < 0).astype(int)) == pytest.approx(-1 * PS)
    assert modelfit.early_threshold(OFFSETS, (OFFSETS < 5 * PS).astype(int)) == pytest.approx(5 * PS)
    with pytest.raises(ValueError):
        modelfit.early_threshold(OFFSETS, (OFFSETS > 0).astype(int))
    with pytest.raises(ValueError):
        modelfit.early_threshold(OFFSETS, ((OFFSETS < 0) | (OFFSETS == 10 * PS)).astype(int))


def test_divider_delay_known_answer():
    period = 500 * PS
    starts = np.arange(20) * period
    rises = starts[2::4] + 61 * PS
    assert modelfit.divider_delay(starts, rises, period) == pytest.approx(61 * PS)
    with pytest.raises(ValueError):
        modelfit.divider_delay(starts, rises, 50 * PS)
