# ------------------------------------------------------------------
# eqcheck.py  Open-loop check of the phase equaliser blocks
# ------------------------------------------------------------------
import math
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr

DECK = Path(__file__).resolve().with_name("eqcheck.sp")
SKEW_PS = 5.0
TRIMS = [f"trim_{edge}{stage}" for stage in range(1, 5) for edge in ("r", "f")]
LONG, SHORT = "trim_r2", "trim_r3"
SENSITIVITY = (0.14, 0.185, 0.24)          # ps/mV, trim sensitivity over corners
CYCLES_PER_UPDATE = 8
SETTLE_RESIDUAL = 0.05
CM_STEP = 0.04
DIFF_STEP = 0.02
STEPPED = ("trim_r1", "trim_f1")
PRESET_END = 4e-9
TREF = 500e-12
SAVED = ["v(p0)", "v(phi1)", "v(phi2)", "v(phi3)"] + [f"v({name})" for name in TRIMS] + ["v(q_r2)", "v(q_r3)"]


def rising_edges(time, wave, level):
    above = wave > level
    index = np.where(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def updates(data, vdd, after):
    """Trim values just before each phi2 and at the end of the run."""
    time = data["time"]
    edges = rising_edges(time, data["v(phi2)"], vdd / 2)
    edges = edges[edges > after]
    falls = rising_edges(time, vdd - data["v(phi2)"], vdd / 2)
    times = edges - 50e-12
    if len(falls) and len(edges) and falls[-1] > edges[-1] and time[-1] - falls[-1] > 100e-12:
        times = np.append(times, time[-1])
    if len(times) < 4:
        raise sr.SimulationError(f"only {len(times)} trim samples after {after * 1e9:.1f} ns")
    names = TRIMS + ["q_r2", "q_r3"]
    return {name: np.interp(times, time, data[f"v({name})"]) for name in names}, edges


def slope(values):
    return float(np.polyfit(np.arange(len(values)), values, 1)[0])


def settle_cycles(gain):
    decay = abs(1.0 - gain)
    if decay >= 1.0:
        return float("inf")
    if decay == 0.0:
        return CYCLES_PER_UPDATE
    return math.ceil(math.log(SETTLE_RESIDUAL) / math.log(decay)) * CYCLES_PER_UPDATE


def main():
    env = sr.corner()
    vdd = env["vdd"]
    work = env["dir"]
    deck = re.sub(r"(?m)^wrdata .*$", "wrdata {name}.dat " + " ".join(SAVED), DECK.read_text())
    cases = {
        "eq_skew": {"skew": f"{SKEW_PS}p", "preset_on": 1, "cmstep": 0, "dstep": 0},
        "eq_cm": {"skew": "0", "preset_on": 0, "cmstep": CM_STEP, "dstep": DIFF_STEP},
    }

    # both runs at once, one thread each
    errors, results = [], {}

    def launch(name, params):
        try:
            text = deck.replace("{name}", name)
            for key, value in params.items():
                text, found = re.subn(rf"(?m)^\.param {key} +=.*$", f".param {key} = {value}", text)
                if found != 1:
                    raise sr.SimulationError(f"deck has no .param {key}")
            source = work / f"{name}.in.sp"
            source.write_text(text)
            sr.run(sr.compose(source, env["header"], env["netlist"]), work, name)
            results[name] = sr.read_wrdata(work / f"{name}.dat", SAVED)
        except Exception as error:            # reported after both finish
            errors.append(f"{name}: {error}")

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    threads = [threading.Thread(target=launch, args=item) for item in cases.items()]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if errors:
        raise sr.SimulationError("; ".join(errors))

    # ---------------- differential update ----------------
    values, _ = updates(results["eq_skew"], vdd, PRESET_END)
    moves = {name: slope(values[name]) * 1e3 for name in TRIMS}
    common = sum(moves.values()) / len(TRIMS)
    untouched = [name for name in TRIMS if name not in (LONG, SHORT)]
    dvvc_gain = float(np.mean(values["q_r2"] - values["q_r3"])) * 1e3 / (2 * SKEW_PS)
    per_ps = (moves[LONG] - common) / SKEW_PS

    # ---------------- common-mode pull ----------------
    # Each update moves the mean trim by a + b * mean, so the rest point
    # is -a / b and the common-mode gain per update is -b.
    # The first update after start-up is skipped, because its interval
    # charges are not valid.
    cm_values, _ = updates(results["eq_cm"], vdd, PRESET_END)
    cm_mean = np.mean([cm_values[name] for name in TRIMS], axis=0) - vdd / 2
    b, a = np.polyfit(cm_mean[:-1], np.diff(cm_mean), 1)
    cm_rest = -a / b if b < 0 else float("nan")
    quiet = [name for name in TRIMS if name not in STEPPED]
    lock_step = max(abs(cm_values[name][-1] - cm_values[name][-2]) for name in quiet)

    # ---------------- differential leak ----------------
    # The stepped pair sees equal intervals, so any decay of its
    # difference is leakage through the transconductor outputs.
    split = cm_values[STEPPED[0]] - cm_values[STEPPED[1]]
    leak = 1.0 - float(np.exp(np.mean(np.diff(np.log(np.abs(split))))))

    # ---------------- phase timing ----------------
    data = results["eq_skew"]
    time = data["time"]
    p0_rise = rising_edges(time, data["v(p0)"], vdd / 2)
    phi1_rise = rising_edges(time, data["v(phi1)"], vdd / 2)
    phi1_fall = rising_edges(time, vdd - data["v(phi1)"], vdd / 2)
    phi2_fall = rising_edges(time, vdd - data["v(phi2)"], vdd / 2)
    phi3_rise = rising_edges(time, data["v(phi3)"], vdd / 2)
    phi1_rise = phi1_rise[phi1_rise > 2e-9]
    phi1_fall = phi1_fall[phi1_fall > phi1_rise[0]]
    lag = [edge - p0_rise[p0_rise < edge][-1] for edge in np.concatenate([phi1_rise, phi1_fall])]
    windows = (phi1_fall[:len(phi1_rise)] - phi1_rise[:len(phi1_fall)]) / TREF
    gaps = [rise - phi2_fall[phi2_fall < rise][-1] for rise in phi3_rise if np.any(phi2_fall < rise)]

    print(f"trim_long_mv = {moves[LONG]:.4f}")
    print(f"trim_short_mv = {moves[SHORT]:.4f}")
    print(f"sum_mv = {sum(moves.values()):.4f}")
    print(f"untouched_mv = {max(abs(moves[name]) for name in untouched):.4f}")
    print(f"untouched_diff_mv = {max(abs(moves[name] - common) for name in untouched):.4f}")
    print(f"cm_rest_mv = {cm_rest * 1e3:.3f}")
    print(f"cm_gain = {-b:.4f}")
    print(f"cm_start_mv = {cm_mean[0] * 1e3:.3f}")
    print(f"cm_end_mv = {cm_mean[-1] * 1e3:.3f}")
    print(f"lock_step_mv = {lock_step * 1e3:.4f}")
    print(f"diff_leak_per_update = {leak:.4f}")
    print(f"phi1_lag_min_ps = {min(lag) * 1e12:.2f}")
    print(f"phi1_lag_max_ps = {max(lag) * 1e12:.2f}")
    print(f"window_periods_min = {windows.min():.4f}")
    print(f"window_periods_max = {windows.max():.4f}")
    print(f"phi2_phi3_gap_ps = {min(gaps) * 1e12:.2f}")
    print(f"dvvc_gain_mv_per_ps = {dvvc_gain:.4f}")
    print(f"update_mv_per_ps = {per_ps:.4f}")
    for sensitivity in SENSITIVITY:
        gain = per_ps * sensitivity
        tag = str(sensitivity).replace(".", "p")
        print(f"loop_gain_at_{tag} = {gain:.4f}")
        print(f"settle_cycles_at_{tag} = {settle_cycles(gain)}")

    instances = [line for line in DECK.read_text().splitlines()
                 if line[:1] in ("X", "N") and not line.startswith(("Nb1", "Nb2"))]
    count = sr.count_transistors([env["netlist"], DECK], instances)
    print(f"transistors = {count}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")


if __name__ == "__main__":
    main()
