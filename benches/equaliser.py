# ------------------------------------------------------------------
# equaliser.py  Equaliser settling from preset trims, vctrl held
# ------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spicerun  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")
INCLUDES = ["spice/rxdll.sp", spicerun.LANE_LOAD]

# ---------------- stimulus ----------------
F_REF      = 2.0e9
DUTY       = 0.505
OFFSET_CAP = "1f"
STEPS      = 200

# ---------------- run plan, in reference cycles ----------------
# The line is enabled after one cycle and has settled two cycles later. The
# preset is released at the end of the first slots after RELEASE_CYCLES,
# which leaves two transfers under preset to clear the start from uic. The
# deck's chain of four flip-flops drops the gear four transfers later, and
# the bench checks that count against GEAR_FRAMES. Every frame is 16 cycles
# and carries one update.
ENABLE_CYCLES    = 1
SETTLE_CYCLES    = 2
RELEASE_CYCLES   = 21
FRAME_CYCLES     = 16
GEAR_FRAMES      = 4
TRACK_FRAMES     = 4
RESIDUAL_FRAMES  = 2
UNTRIMMED_CYCLES = 4

# ---------------- settling bound ----------------
SETTLE_FACTOR = 2.0
SETTLE_FLOOR  = 0.3e-12

# ---------------- lock point ----------------
# Runs with the trims held, from the loop's preset band and the search step
# of the mismatch bench. The first run also reads the duty that reaches
# ckp, and every later run corrects the source by its error.
SEARCH_RUNS      = 4
SEARCH_CYCLES    = 2
SEARCH_TOLERANCE = 0.5e-12
DUTY_TOLERANCE   = 0.0005

SIGNALS = (["v(ckp)", "v(ref_fb)"] + [f"v(p{k})" for k in range(8)]
           + [f"v(trim_{edge}{stage})" for stage in range(1, 5) for edge in "rf"]
           + ["v(eq_preset)", "v(eq_gear)", "v(xeq.sx)", "v(xeq.sr)", "v(xeq.phi1)", "v(xeq.h2r)",
              "v(xeq.xbus)", "v(clk_div)"])
TRIMS = [name for name in SIGNALS if name.startswith("v(trim_")]


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    period = 1 / F_REF
    preset = loop.preset_at(env["process"], period)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    vctrl, duty, searched = search_lock(env, preset["band"], preset["vctrl_start"] + mismatch.SEARCH_STEP,
                                        period)
    search_cpu = loop.spent(before)

    release = RELEASE_CYCLES * period
    stop = release + (GEAR_FRAMES + TRACK_FRAMES + 1) * FRAME_CYCLES * period
    deck = simulate(env, preset["band"], vctrl, duty, period, stop, release, "equaliser")
    data = spicerun.read_wrdata(env["dir"] / "equaliser.dat", SIGNALS)
    figures, trace = evaluate(data, env["vdd"], period)
    write_trace(env["dir"] / "equaliser_trace.csv", trace)

    print(f"equaliser: lock search {searched} runs, vctrl {vctrl:.5f} V, source duty {duty:.5f}, "
          f"{search_cpu:.1f} CPU s", file=sys.stderr)
    figures["vctrl_v"] = round(vctrl, 5)
    figures["transistors"] = spicerun.deck_transistors(deck, deck_files(env))
    figures["cpu_s"] = round(loop.spent(before), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def deck_files(env):
    return [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]


# ---------------- runs ----------------

def simulate(env, band, vctrl, duty, period, stop, release, name):
    params = {
        "tper": f"{period:.6e}", "tlead": f"{period / 2:.6e}", "steps": STEPS,
        "tstop": f"{stop:.6e}", "tenable": f"{ENABLE_CYCLES * period:.6e}",
        "trelease": f"{release:.6e}",
        "vctrl": f"{vctrl:.6f}", "duty": f"{duty:.6f}", "offset_cap": OFFSET_CAP,
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }
    deck = spicerun.compose(DECK, env["header"], env["netlist"], includes=INCLUDES, params=params)
    spicerun.run(deck.replace("equaliser.dat", f"{name}.dat"), env["dir"], name)
    return deck


def search_lock(env, band, start, period):
    """vctrl at which P4 rises with ref_fb, trims held at preset, and the
    source duty that puts DUTY on ckp. Returns both and the runs made."""
    stop = (ENABLE_CYCLES + SETTLE_CYCLES + SEARCH_CYCLES + 1) * period
    settled = (ENABLE_CYCLES + SETTLE_CYCLES) * period
    duty, volts, errors = DUTY, [], []
    estimate = start
    for run in range(SEARCH_RUNS):
        name = f"search{run}"
        simulate(env, band, estimate, duty, period, stop, 2 * stop, name)
        data = spicerun.read_wrdata(env["dir"] / f"{name}.dat", ["v(ckp)", "v(ref_fb)", "v(p4)"])
        error, measured = lock_error(data, env["vdd"], period, settled)
        volts.append(estimate)
        errors.append(error)
        print(f"equaliser: search run {run} at {estimate:.5f} V, P4 error {error * 1e12:+.3f} ps, "
              f"ckp duty {measured * 100:.3f} %", file=sys.stderr)
        if run == 0 and abs(measured - DUTY) > DUTY_TOLERANCE:
            duty += DUTY - measured
        elif abs(error) < SEARCH_TOLERANCE:
            return estimate, duty, run + 1
        estimate = mismatch.probe(estimate, error, 0.0) if run == 0 else \
            mismatch.secant(volts[-2:], errors[-2:], 0.0)
    raise spicerun.SimulationError(f"no lock point within {SEARCH_TOLERANCE * 1e12:.1f} ps "
                                   f"after {SEARCH_RUNS} runs, last error {errors[-1] * 1e12:+.2f} ps")


def lock_error(data, vdd, period, start, stop=None):
    """Mean P4 - ref_fb and the high share of ckp over the cycles from start
    to stop (the record's end when None)."""
    time, half = data["time"], vdd / 2
    stop = time[-1] if stop is None else stop
    edges, errors = measure.detector_errors(time, data["v(ref_fb)"], data["v(p4)"], half, period)
    errors = errors[(edges >= start) & (edges < stop)]
    if errors.size == 0:
        raise ValueError(f"no detector edge between {start:.4g} and {stop:.4g} s")
    rises = measure.crossings(time, data["v(ckp)"], half, "rise")
    falls = measure.crossings(time, data["v(ckp)"], half, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < 3:
        raise ValueError(f"ckp rises {rises.size} times between {start:.4g} and {stop:.4g} s")
    _, duty = measure.period_and_duty(rises[:-1], falls[(falls > rises[0]) & (falls < rises[-1])])
    return float(errors.mean()), duty / 100


# ---------------- figures ----------------

def evaluate(data, vdd, period):
    """Figures of the settling run and its per-cycle trace."""
    time, half = data["time"], vdd / 2
    release = transition(time, data["v(eq_preset)"], half, "fall", "eq_preset")
    gear = transition(time, data["v(eq_gear)"], half, "fall", "eq_gear")
    transfers = measure.crossings(time, data["v(xeq.sx)"], half, "rise")
    gear_updates = int(np.count_nonzero((transfers > release) & (transfers < gear)))
    if gear_updates != GEAR_FRAMES:
        raise ValueError(f"{gear_updates} transfers in the gear, the plan has {GEAR_FRAMES}")
    first_update = transfers[transfers > release]
    if first_update.size == 0:
        raise ValueError("no transfer after the preset's release")

    # intervals at the phase-buffer outputs, one row a reference cycle
    edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    settled = (ENABLE_CYCLES + SETTLE_CYCLES) * period
    starts, intervals = measure.cycle_intervals([e[e >= settled] for e in edges], period)
    worst = measure.worst_interval_errors(intervals, period)
    if starts[-1] < time[-1] - 3 * period:
        raise ValueError(f"the last complete cycle starts at {starts[-1]:.4g} s, "
                         f"long before the record ends at {time[-1]:.4g} s")

    # untrimmed, residual and settling
    untrimmed = measure.mean_before(starts, worst, release, period, UNTRIMMED_CYCLES)
    count = RESIDUAL_FRAMES * FRAME_CYCLES
    residual = float(measure.window(worst, count).mean())
    tracking = int(np.count_nonzero(transfers > gear))
    if starts[-count] < gear:
        raise ValueError("the residual window reaches back into the gear")
    bound = SETTLE_FACTOR * residual + SETTLE_FLOOR
    settle = settling(starts, worst, release, bound, untrimmed)

    # trims over the run, P4 against ref_fb and the duty while the trims are held
    trims = np.column_stack([np.interp(starts, time, data[name]) for name in TRIMS])
    final_trims = trims[-count:].mean(axis=0)
    held, duty = lock_error(data, vdd, period, settled, release)

    final = (intervals[-count:].mean(axis=0) - period / 8) * 1e12
    print("equaliser: final interval errors (ps) " + " ".join(f"{value:+.3f}" for value in final),
          file=sys.stderr)
    figures = {
        "residual_ps": round(residual * 1e12, 3),
        "settle_cycles": settle,
        "settle_bound_ps": round(bound * 1e12, 3),
        "untrimmed_ps": round(untrimmed * 1e12, 3),
        "first_update_cycles": round((first_update[0] - release) / period, 2),
        "gear_updates": gear_updates,
        "tracking_updates": tracking,
        "cycles_run": int(np.count_nonzero(starts >= release)),
        "trim_spread_mv": round(float(final_trims.max() - final_trims.min()) * 1e3, 2),
        "trim_mean_mv": round(float(final_trims.mean() - vdd / 2) * 1e3, 2),
        "lock_error_ps": round(held * 1e12, 3),
        "ckp_duty_pct": round(duty * 100, 3),
    }
    if settle is None:
        del figures["settle_cycles"]
    trace = np.column_stack([starts, (intervals - period / 8), worst, trims])
    return figures, trace


def settling(starts, worst, release, bound, untrimmed):
    """Cycles to settle, or None with the reason on stderr when the run shows
    no settling, so that the settling row finds no figure and fails."""
    if untrimmed <= bound:
        print(f"equaliser: no settling figure, the untrimmed error {untrimmed * 1e12:.3f} ps "
              f"already lies within the bound of {bound * 1e12:.3f} ps", file=sys.stderr)
        return None
    try:
        return measure.cycles_to_settle(starts, worst, release, bound)
    except ValueError as error:
        print(f"equaliser: no settling figure, {error}", file=sys.stderr)
        return None


def transition(time, volts, level, edge, name):
    """The one edge of a control that changes once."""
    found = measure.crossings(time, volts, level, edge)
    if found.size != 1:
        raise ValueError(f"{name} has {found.size} {edge} edges, expected one")
    return float(found[0])


def write_trace(path, trace):
    header = ("cycle_start_s," + ",".join(f"error{k}_s" for k in range(8)) + ",worst_s,"
              + ",".join(name[2:-1] + "_v" for name in TRIMS))
    np.savetxt(path, trace, delimiter=",", header=header)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"equaliser: {error}", file=sys.stderr)
        sys.exit(1)
