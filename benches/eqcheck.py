# ------------------------------------------------------------------
# eqcheck.py  Open-loop check of the phase equaliser
# ------------------------------------------------------------------
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import mismatch_budget  # noqa: E402
import offsets  # noqa: E402
import spicerun as sr  # noqa: E402

DECK = Path(__file__).resolve().with_name("eqcheck.sp")
INCLUDES = ["spice/rxdll.sp", sr.LANE_LOAD]
JOBS = 3

# ---------------- stimulus ----------------
TREF      = 500e-12
SKEW_PS   = 5.0
CM_STEP   = 0.040            # V, every trim of the pull case
DIFF_STEP = 0.020            # V, trim_r1 up and trim_f1 down from the others
SEEDS     = range(1, 6)
TRIMS     = [f"trim_{edge}{stage}" for stage in range(1, 5) for edge in ("r", "f")]
LONG, SHORT = "trim_r2", "trim_r3"          # the intervals that a late P2 rising edge lengthens and shortens
STEPPED   = ("trim_r1", "trim_f1")

# ---------------- offsets ----------------
# The equaliser's devices draw as they would under the IP's instance, so a
# seed gives them the same offsets here as in the loop deck.
RENAME = {"n.xeq.": "n.xdll.xeq."}
BLOCKS = r"^n\.xdll\.xeq\."

# ---------------- frames ----------------
# The trims are read just before each transfer. The first two frames carry
# the start from uic, and the frame's phase at the start varies with the
# offsets, so the updates are fitted over the samples after FIT_START.
START           = 2e-9
FIT_START       = 20e-9
SAMPLE_LEAD     = 50e-12
FRAME_CYCLES    = 16
SETTLE_RESIDUAL = 0.05

# ---------------- time step ----------------
# Steps a reference period under the step cap, 4 ps. A run that stops on a
# too-small time step is repeated once at 2 ps.
STEPS = 125

# ---------------- trim slope on the line deck ----------------
# trim_r1 sets the interval that ends at P1 rising (P0 to P1), trim_f3 the
# one that ends at P7 rising (P6 to P7).
TRIM_STEP  = 0.010
RAISED     = ("trim_r1", 0)
LOWERED    = ("trim_f3", 6)
LINE_CYCLES = 2

SAVED = ["v(p0)", "v(xeq.phi1)", "v(xeq.sx)"] + [f"v({name})" for name in TRIMS]


def cases():
    plan = {
        "zero":      {},
        "late":      {"skew": f"{SKEW_PS}p"},
        "early":     {"skew": f"{-SKEW_PS}p"},
        "gear_zero": {"gear": 1},
        "gear_late": {"skew": f"{SKEW_PS}p", "gear": 1},
        "pull":      {"cmstep": CM_STEP, "dstep": DIFF_STEP},
    }
    for seed in SEEDS:
        plan[f"seed{seed}"] = {"seed": seed}
    return plan


# ---------------- decks ----------------

def deck_files(env):
    return [env["netlist"]] + [sr.ROOT / inc for inc in INCLUDES]


def pad_cards(files):
    """One inverter on every phase lighter than the heaviest, sized so that
    each phase carries the same gate area of the equaliser and its pad."""
    areas = [sr.gate_area(files, "rxdll_eq", f"p{k}") for k in range(8)]
    target = max(areas)
    cards = []
    for k, area in enumerate(areas):
        fins = (target - area) / (2 * 20)
        if fins != int(fins):
            raise sr.SimulationError(f"p{k} is {target - area} nm fins short, not a whole pad at l=20n")
        if fins:
            cards += [f"Npad{k}_p  pad{k} p{k} vdd vdd pmos_lvt nfin={int(fins)} l=20n",
                      f"Npad{k}_n  pad{k} p{k} vss vss nmos_lvt nfin={int(fins)} l=20n",
                      f"Cw_pad{k}  pad{k} vss {{0.15f*wire_scale}}"]
    return "\n".join(cards)


def deck_text(env, name, params):
    """The composed deck of one case, with the pads and any offsets."""
    text = DECK.read_text()
    if text.count("*PADS") != 1:
        raise sr.SimulationError("eqcheck.sp has no single *PADS line")
    text = text.replace("*PADS", pad_cards(deck_files(env)))
    text = text.replace("eqcheck.dat", f"{name}.dat")
    seed = params.get("seed")
    for key, value in params.items():
        if key == "seed":
            continue
        text, found = re.subn(rf"(?m)^\.param {key} +=.*$", f".param {key} = {value}", text)
        if found != 1:
            raise sr.SimulationError(f"eqcheck.sp has no .param {key}")
    source = env["dir"] / f"{name}.in.sp"
    source.write_text(text)
    composed = sr.compose(source, env["header"], env["netlist"], includes=INCLUDES)
    if seed is not None:
        devices = sr.deck_device_paths(composed, deck_files(env))
        drawn = offsets.table(seed, devices, BLOCKS, RENAME)
        if not drawn:
            raise sr.SimulationError("the offset select matches no equaliser device")
        composed = offsets.apply(composed, drawn)
    return composed


def run_case(env, name, params):
    def attempt(steps):
        text = deck_text(env, name, dict(params, tmax=f"{TREF / steps:.4e}"))
        sr.run(text, env["dir"], name)

    sr.with_finer_step(attempt, STEPS, f"eqcheck: {name}")
    return sr.read_wrdata(env["dir"] / f"{name}.dat", SAVED)


def run_trim_slope(env):
    """Interval lost per mV of trim at the corner's 2 GHz lock point."""
    preset = loop.preset_at(env["process"], TREF)
    (vlock, _, _), _ = mismatch_budget.nominal_lock(env, preset["band"], preset["vctrl_start"])
    mid = env["vdd"] / 2
    runs = []
    for name, sign in (("trim_up", 1), ("trim_down", -1)):
        trims = {RAISED[0]: mid + sign * TRIM_STEP, LOWERED[0]: mid - sign * TRIM_STEP}
        result, _ = line.simulate(env, preset["band"], vlock, TREF, LINE_CYCLES, name=name, trims=trims)
        runs.append(np.mean(result["intervals"], axis=0) * 1e12)
    return measure.trim_slope(runs[0], runs[1], RAISED[1], LOWERED[1], TRIM_STEP * 1e3), vlock


# ---------------- held trims ----------------

def held(data, vdd):
    """Sample times just before each transfer after START, and every trim at them."""
    time = data["time"]
    rises = measure.crossings(time, data["v(xeq.sx)"], vdd / 2, "rise")
    times = rises[rises > START] - SAMPLE_LEAD
    if times.size == 0:
        raise sr.SimulationError(f"no transfer after {START * 1e9:.0f} ns")
    return times, {name: measure.sample_at(time, data[f"v({name})"], times) for name in TRIMS}


def updates(data, vdd):
    """Update per frame of every trim in mV."""
    times, values = held(data, vdd)
    return {name: measure.frame_update(times, series, FIT_START) * 1e3 for name, series in values.items()}


def differential(moves):
    return measure.less_mean([moves[name] for name in TRIMS])


# ---------------- figures ----------------

def figures(results, slope, vdd):
    """Figures of every case, those that need a positive update gain last.

    Returns the figures and the error that stopped them, if any.
    """
    found = {}
    moves = {name: updates(data, vdd) for name, data in results.items() if name != "pull"}
    zero, gear_zero = moves["zero"], moves["gear_zero"]

    # systematic and edge updates
    found["zero_worst_mv"] = measure.worst_magnitude(differential(zero))
    found["zero_mean_mv"] = float(np.mean([zero[name] for name in TRIMS]))
    found["trim_long_mv"] = moves["late"][LONG] - zero[LONG]
    found["trim_short_mv"] = moves["late"][SHORT] - zero[SHORT]
    found["early_long_mv"] = moves["early"][SHORT] - zero[SHORT]
    found["early_short_mv"] = moves["early"][LONG] - zero[LONG]
    untouched = [moves["late"][name] - zero[name] for name in TRIMS if name not in (LONG, SHORT)]
    found["late_untouched_mv"] = measure.worst_magnitude(untouched)
    found["update_mv_per_ps"] = measure.edge_gain(found["trim_long_mv"], found["trim_short_mv"],
                                                  found["early_long_mv"], found["early_short_mv"], SKEW_PS)

    # calibration gear
    found["gear_zero_worst_mv"] = measure.worst_magnitude(differential(gear_zero))
    found["gear_long_mv"] = moves["gear_late"][LONG] - gear_zero[LONG]
    found["gear_short_mv"] = moves["gear_late"][SHORT] - gear_zero[SHORT]
    found["gear_mv_per_ps"] = measure.differential_gain(found["gear_long_mv"], found["gear_short_mv"],
                                                        2 * SKEW_PS)

    # common-mode pull and trim pull
    times, pulled = held(results["pull"], vdd)
    quiet_times, quiet = held(results["zero"], vdd)
    if times.size != quiet_times.size or np.max(np.abs(times - quiet_times)) > TREF / 8:
        raise sr.SimulationError("the pull and zero cases transfer at different times")
    later = times > FIT_START
    mean = measure.common_mode([pulled[name] for name in TRIMS], vdd / 2)[later]
    found["cm_gain"], rest = measure.fit_geometric_approach(mean)
    found["cm_rest_mv"] = rest * 1e3
    found["cm_start_mv"] = mean[0] * 1e3
    found["cm_end_mv"] = mean[-1] * 1e3
    apart = (pulled[STEPPED[0]] - pulled[STEPPED[1]]) - (quiet[STEPPED[0]] - quiet[STEPPED[1]])
    found["pull_per_update"] = measure.decay_per_step(apart[later])

    # window timing
    data = results["zero"]
    time = data["time"]
    p0_rise = measure.crossings(time, data["v(p0)"], vdd / 2, "rise")
    phi1_rise, phi1_fall = measure.pulse_edges(time, data["v(xeq.phi1)"], vdd / 2, START)
    lag = measure.lag_after(np.concatenate([phi1_rise, phi1_fall]), p0_rise)
    windows = measure.pulse_widths(phi1_rise, phi1_fall) / TREF
    found["phi1_lag_min_ps"] = float(np.min(lag)) * 1e12
    found["phi1_lag_max_ps"] = float(np.max(lag)) * 1e12
    found["window_periods_min"] = float(windows.min())
    found["window_periods_max"] = float(windows.max())
    data = results["gear_zero"]
    rises, falls = measure.pulse_edges(data["time"], data["v(xeq.phi1)"], vdd / 2, START)
    windows = measure.pulse_widths(rises, falls) / TREF
    found["gear_window_periods_min"] = float(windows.min())
    found["gear_window_periods_max"] = float(windows.max())

    # loop gain
    found["trim_slope_ps_per_mv"] = slope
    found["loop_gain_tracking"] = found["update_mv_per_ps"] * slope
    found["loop_gain_gear"] = found["gear_mv_per_ps"] * slope
    found["settle_cycles_tracking"] = measure.settle_cycles(found["loop_gain_tracking"], SETTLE_RESIDUAL,
                                                            FRAME_CYCLES)
    found["settle_cycles_gear"] = measure.settle_cycles(found["loop_gain_gear"], SETTLE_RESIDUAL, FRAME_CYCLES)

    # input-referred errors
    try:
        gain = found["update_mv_per_ps"]
        found["zero_worst_ps"] = measure.per_gain(found["zero_worst_mv"], gain)
        found["gear_zero_worst_ps"] = measure.per_gain(found["gear_zero_worst_mv"], found["gear_mv_per_ps"])
        worst, walk = [], []
        for seed in SEEDS:
            seeded = moves[f"seed{seed}"]
            worst.append(measure.per_gain(measure.worst_magnitude(differential(seeded)), gain))
            walk.append(measure.per_gain(float(np.mean([seeded[name] for name in TRIMS])), gain))
        found["offset_worst_ps"] = max(worst)
        found["offset_worst_seed"] = SEEDS[int(np.argmax(worst))]
        found["cm_update_ps"] = measure.worst_signed(walk)
        found["cm_zero_ps"] = measure.per_gain(found["zero_mean_mv"], gain)
    except ValueError as error:
        return found, str(error)
    return found, None


def main():
    env = sr.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]
    plan = cases()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        slope_job = pool.submit(run_trim_slope, env)
        jobs = {name: pool.submit(run_case, env, name, params) for name, params in plan.items()}
        errors, results = [], {}
        for name, job in jobs.items():
            try:
                results[name] = job.result()
            except Exception as error:
                errors.append(f"{name}: {error}")
        try:
            slope, vlock = slope_job.result()
        except Exception as error:
            errors.append(f"trim slope: {error}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if errors:
        raise sr.SimulationError("; ".join(errors))

    found, error = figures(results, slope, vdd)
    found["line_vctrl_v"] = vlock
    for name, value in found.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"transistors = {sr.deck_transistors(deck_text(env, 'count', {}), deck_files(env))}")
    print(f"line_transistors = {line.transistors(env)}")
    print(f"cpu_s = {(after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime):.1f}")
    if error:
        raise sr.SimulationError(f"input-referred figures not printed: {error}")


if __name__ == "__main__":
    main()
