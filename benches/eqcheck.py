# ------------------------------------------------------------------
# eqcheck.py  Open-loop check of the phase equaliser blocks
# ------------------------------------------------------------------
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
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
MIN_UPDATES = 4
SAMPLE_LEAD = 50e-12
END_MARGIN = 100e-12
PHASE_START = 2e-9
TREF = 500e-12
SAVED = ["v(p0)", "v(phi1)", "v(phi2)", "v(phi3)"] + [f"v({name})" for name in TRIMS] + ["v(q_r2)", "v(q_r3)"]


def transistor_count(env):
    """Devices under the deck's top-level instances, through the deck's own
    subcircuits (bench buffers, gate pads, lane loads) and the cells."""
    return sr.deck_transistors(DECK.read_text(), [env["netlist"], sr.LANE_LOAD])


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
            sr.run(sr.compose(source, env["header"], env["netlist"], includes=[sr.LANE_LOAD]), work, name)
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

    # ---------------- held samples ----------------
    # The interval charges are reset by phi3 after the last update, so they
    # are read before each phi2 only, never at the end of the record.
    def held(name, keys=TRIMS, margin=END_MARGIN):
        data = results[name]
        times = measure.update_sample_times(data["time"], data["v(phi2)"], vdd / 2, PRESET_END,
                                            SAMPLE_LEAD, margin, MIN_UPDATES)
        return {key: measure.sample_at(data["time"], data[f"v({key})"], times) for key in keys}

    # ---------------- differential update ----------------
    values = held("eq_skew")
    moves = {name: measure.least_squares_slope(values[name]) * 1e3 for name in TRIMS}
    common = sum(moves.values()) / len(TRIMS)
    untouched = [name for name in TRIMS if name not in (LONG, SHORT)]
    untouched_worst = measure.worst_magnitude([moves[name] for name in untouched])
    untouched_diff = measure.worst_magnitude([moves[name] - common for name in untouched])
    charges = held("eq_skew", ["q_r2", "q_r3"], float(results["eq_skew"]["time"][-1]))
    dvvc_gain = measure.differential_gain(charges["q_r2"] * 1e3, charges["q_r3"] * 1e3, 2 * SKEW_PS)
    per_ps = measure.differential_gain(moves[LONG], common, SKEW_PS)

    # ---------------- common-mode pull ----------------
    cm_values = held("eq_cm")
    cm_mean = measure.common_mode([cm_values[name] for name in TRIMS], vdd / 2)
    cm_gain, cm_rest = measure.fit_geometric_approach(cm_mean)
    quiet = [name for name in TRIMS if name not in STEPPED]
    lock_step = measure.worst_magnitude([measure.final_step(cm_values[name]) for name in quiet])

    # ---------------- differential leak ----------------
    # The stepped pair sees equal intervals, so any decay of its
    # difference is leakage through the transconductor outputs.
    leak = measure.decay_per_step(cm_values[STEPPED[0]] - cm_values[STEPPED[1]])

    # ---------------- phase timing ----------------
    data = results["eq_skew"]
    time = data["time"]
    p0_rise = measure.crossings(time, data["v(p0)"], vdd / 2, "rise")
    phi1_rise, phi1_fall = measure.pulse_edges(time, data["v(phi1)"], vdd / 2, PHASE_START)
    phi2_fall = measure.crossings(time, data["v(phi2)"], vdd / 2, "fall")
    phi3_rise = measure.crossings(time, data["v(phi3)"], vdd / 2, "rise")
    lag = measure.lag_after(np.concatenate([phi1_rise, phi1_fall]), p0_rise)
    windows = measure.pulse_widths(phi1_rise, phi1_fall) / TREF
    gaps = measure.lag_after(phi3_rise, phi2_fall, skip_early=True)

    print(f"trim_long_mv = {moves[LONG]:.4f}")
    print(f"trim_short_mv = {moves[SHORT]:.4f}")
    print(f"sum_mv = {sum(moves.values()):.4f}")
    print(f"untouched_mv = {untouched_worst:.4f}")
    print(f"untouched_diff_mv = {untouched_diff:.4f}")
    print(f"cm_rest_mv = {cm_rest * 1e3:.3f}")
    print(f"cm_gain = {cm_gain:.4f}")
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
        cycles = measure.settle_cycles(gain, SETTLE_RESIDUAL, CYCLES_PER_UPDATE)
        print(f"loop_gain_at_{tag} = {gain:.4f}")
        print(f"settle_cycles_at_{tag} = {cycles}")

    print(f"transistors = {transistor_count(env)}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")


if __name__ == "__main__":
    main()
