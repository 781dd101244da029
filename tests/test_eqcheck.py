# ------------------------------------------------------------------
# test_eqcheck.py  Figures of the open-loop equaliser check
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eqcheck  # noqa: E402
import spicerun as sr  # noqa: E402

NS = 1e-9
PS = 1e-12
VDD = 0.7
EDGE = 20 * PS
STOP = 68 * NS
TRANSFERS = 7.1 * NS + 8 * NS * np.arange(8)

# ---------------- synthetic records ----------------

ZERO = dict(zip(eqcheck.TRIMS, [1.0, -0.7, -3.0, 0.2, -1.7, -0.1, -1.5, -0.3]))   # mV a frame
GAIN = 0.6
GEAR = 1.24
SLOPE = 0.25


def pulses(mids, widths):
    corners, levels = [0.0], [0.0]
    for mid, width in zip(mids, widths):
        corners += [mid - EDGE / 2, mid + EDGE / 2, mid + width - EDGE / 2, mid + width + EDGE / 2]
        levels += [0.0, VDD, VDD, 0.0]
    return np.array(corners + [STOP]), np.array(levels + [0.0])


def held_wave(levels):
    """Trim in volts holding levels[n] from just after transfer n - 1 to just after transfer n."""
    corners, values = [0.0], [levels[0]]
    for rise, before, after in zip(TRANSFERS, levels[:-1], levels[1:]):
        corners += [rise + 100 * PS, rise + 150 * PS]
        values += [before, after]
    return np.array(corners + [STOP]), np.array(values + [values[-1]])


def steady(step, start=0.0, kick=2.5):
    """Levels in mV: a kick at the first transfer, then step a frame."""
    n = np.arange(TRANSFERS.size)
    return start + step * n + kick * (n >= 1)


def record(trims_mv, window=1 * NS):
    grid = [np.linspace(0, STOP, 20001)]
    waves = {}
    p0 = pulses(0.5 * NS * np.arange(1, 136) + 10 * PS, np.full(135, 0.25 * NS))
    phi1_mids = np.concatenate([[40 * PS], 5.5 * NS + 40 * PS + 8 * NS * np.arange(8)])
    phi1 = pulses(phi1_mids, np.concatenate([[20 * PS], np.full(8, window)]))
    sx = pulses(TRANSFERS, np.full(TRANSFERS.size, 0.3 * NS))
    for name, wave in (("v(p0)", p0), ("v(xeq.phi1)", phi1), ("v(xeq.sx)", sx)):
        waves[name] = wave
        grid.append(wave[0])
    for name, levels in trims_mv.items():
        waves[f"v({name})"] = held_wave(VDD / 2 + np.asarray(levels) * 1e-3)
        grid.append(waves[f"v({name})"][0])
    time = np.unique(np.concatenate(grid))
    data = {name: np.interp(time, *wave) for name, wave in waves.items()}
    data["time"] = time
    return data


def moved(base, changes):
    return {name: steady(base[name] + changes.get(name, 0.0)) for name in eqcheck.TRIMS}


def seed_moves(common, spike, where):
    return {name: steady(common + (spike if name == where else 0.0)) for name in eqcheck.TRIMS}


SEED_CASES = [(0.1, 1.6, "trim_f2"), (-0.3, -2.4, "trim_r4"), (0.0, 0.8, "trim_r1"),
              (0.2, -0.8, "trim_f3"), (0.05, 0.4, "trim_f4")]


def pull_levels(rest=-4.0, start=40.0, gain=0.13, decay=0.02):
    n = np.arange(TRANSFERS.size)
    mean = rest + (start - rest) * (1 - gain) ** n
    apart = 20.0 * (1 - decay) ** n
    r1, f1 = steady(ZERO["trim_r1"]), steady(ZERO["trim_f1"])
    levels = {name: mean - (r1 + f1) / 6 for name in eqcheck.TRIMS}
    levels["trim_r1"] = mean + apart + r1
    levels["trim_f1"] = mean - apart + f1
    return levels


def results(seeds=SEED_CASES):
    gear_zero = {name: 0.5 * value for name, value in ZERO.items()}
    found = {
        "zero": record(moved(ZERO, {})),
        "late": record(moved(ZERO, {"trim_r2": 3.2, "trim_r3": -2.8, "trim_r4": 0.1})),
        "early": record(moved(ZERO, {"trim_r3": 2.9, "trim_r2": -3.1})),
        "gear_zero": record(moved(gear_zero, {}), window=2 * NS),
        "gear_late": record(moved(gear_zero, {"trim_r2": 6.0, "trim_r3": -6.4}), window=2 * NS),
        "pull": record(pull_levels()),
    }
    for seed, case in zip(eqcheck.SEEDS, seeds):
        found[f"seed{seed}"] = record(seed_moves(*case))
    return found


@pytest.fixture(scope="module")
def figures():
    found, error = eqcheck.figures(results(), SLOPE, VDD)
    assert error is None
    return found


# ---------------- known answers ----------------

def test_edge_figures(figures):
    assert figures["trim_long_mv"] == pytest.approx(3.2, abs=1e-6)
    assert figures["trim_short_mv"] == pytest.approx(-2.8, abs=1e-6)
    assert figures["early_long_mv"] == pytest.approx(2.9, abs=1e-6)
    assert figures["early_short_mv"] == pytest.approx(-3.1, abs=1e-6)
    assert figures["late_untouched_mv"] == pytest.approx(0.1, abs=1e-6)
    assert figures["update_mv_per_ps"] == pytest.approx(GAIN, rel=1e-6)


def test_zero_figures(figures):
    # mean -0.7625 mV, so trim_r2 sits 2.2375 mV below it and trim_r1 1.7625 above
    assert figures["zero_worst_mv"] == pytest.approx(2.2375, abs=1e-6)
    assert figures["zero_worst_ps"] == pytest.approx(2.2375 / GAIN, rel=1e-6)
    assert figures["zero_mean_mv"] == pytest.approx(-0.7625, abs=1e-6)
    assert figures["cm_zero_ps"] == pytest.approx(-0.7625 / GAIN, rel=1e-6)


def test_gear_and_loop_figures(figures):
    assert figures["gear_mv_per_ps"] == pytest.approx(GEAR, rel=1e-6)
    assert figures["gear_zero_worst_mv"] == pytest.approx(2.2375 / 2, abs=1e-6)
    assert figures["gear_zero_worst_ps"] == pytest.approx(2.2375 / 2 / GEAR, rel=1e-6)
    assert figures["trim_slope_ps_per_mv"] == SLOPE
    assert figures["loop_gain_tracking"] == pytest.approx(GAIN * SLOPE, rel=1e-6)
    assert figures["loop_gain_gear"] == pytest.approx(GEAR * SLOPE, rel=1e-6)
    assert figures["settle_cycles_tracking"] == 19 * 16
    assert figures["settle_cycles_gear"] == 9 * 16


def test_pull_and_common_mode(figures):
    assert figures["cm_gain"] == pytest.approx(0.13, rel=1e-6)
    assert figures["cm_rest_mv"] == pytest.approx(-4.0, abs=1e-5)
    assert figures["pull_per_update"] == pytest.approx(0.02, rel=1e-5)


def test_window_figures(figures):
    assert figures["phi1_lag_min_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["phi1_lag_max_ps"] == pytest.approx(30, abs=1e-3)
    assert figures["window_periods_min"] == pytest.approx(2, abs=1e-6)
    assert figures["window_periods_max"] == pytest.approx(2, abs=1e-6)
    assert figures["gear_window_periods_min"] == pytest.approx(4, abs=1e-6)


@pytest.mark.parametrize("order", [SEED_CASES, SEED_CASES[::-1]])
def test_offset_worst_seed_either_order(order):
    # seed with -2.4 mV on one trim: 2.1 mV from the mean, -0.6 mV mean
    found, error = eqcheck.figures(results(order), SLOPE, VDD)
    assert error is None
    assert found["offset_worst_ps"] == pytest.approx(2.1 / GAIN, rel=1e-6)
    assert found["cm_update_ps"] == pytest.approx(-0.6 / GAIN, rel=1e-6)
    assert found["offset_worst_seed"] == eqcheck.SEEDS[order.index(SEED_CASES[1])]


# ---------------- failures ----------------

def test_wrong_way_gain_prints_no_input_referred_figure():
    cases = results()
    cases["late"], cases["early"] = (record(moved(ZERO, {"trim_r2": -3.0, "trim_r3": 3.0})),
                                     record(moved(ZERO, {"trim_r3": -3.0, "trim_r2": 3.0})))
    found, error = eqcheck.figures(cases, SLOPE, VDD)
    assert found["update_mv_per_ps"] == pytest.approx(-GAIN, rel=1e-6)
    assert error and "zero_worst_ps" not in found and "offset_worst_ps" not in found


def test_missing_case_fails():
    cases = results()
    del cases["early"]
    with pytest.raises(KeyError):
        eqcheck.figures(cases, SLOPE, VDD)


def test_garbled_trim_fails():
    cases = results()
    cases["late"]["v(trim_r2)"][5000] = np.nan
    with pytest.raises(ValueError):
        eqcheck.figures(cases, SLOPE, VDD)


def test_short_record_fails():
    cases = results()
    keep = cases["zero"]["time"] < 30 * NS
    cases["zero"] = {name: values[keep] for name, values in cases["zero"].items()}
    with pytest.raises(ValueError):
        eqcheck.figures(cases, SLOPE, VDD)


def test_pull_out_of_step_fails():
    cases = results()
    pull = cases["pull"]
    pull["v(xeq.sx)"] = np.interp(pull["time"] - 1 * NS, pull["time"], pull["v(xeq.sx)"])
    with pytest.raises(sr.SimulationError):
        eqcheck.figures(cases, SLOPE, VDD)


# ---------------- phase pads ----------------

def eq_cell(tmp_path, fins):
    lines = [".subckt rxdll_eq p0 p1 p2 p3 p4 p5 p6 p7 vdd vss"]
    lines += [f"N{k} d{k} p{k} vss vss nmos_lvt nfin={n} l=20n" for k, n in enumerate(fins)]
    lines.append(".ends rxdll_eq")
    path = tmp_path / "eq.sp"
    path.write_text("\n".join(lines) + "\n")
    return [path]


def test_pad_cards_fill_to_heaviest(tmp_path):
    cards = eqcheck.pad_cards(eq_cell(tmp_path, [2, 4, 8, 4, 6, 4, 4, 8]))
    assert "pad2" not in cards and "pad7" not in cards
    assert "Npad0_p  pad0 p0 vdd vdd pmos_lvt nfin=3 l=20n" in cards
    assert "Npad4_n  pad4 p4 vss vss nmos_lvt nfin=1 l=20n" in cards
    assert cards.count("nfin=2") == 8


def test_pad_cards_half_fin_fails(tmp_path):
    with pytest.raises(sr.SimulationError):
        eqcheck.pad_cards(eq_cell(tmp_path, [3, 4, 4, 4, 4, 4, 4, 4]))
