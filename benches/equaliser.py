# ------------------------------------------------------------------
# equaliser.py  Equaliser settling from mid-range trims, vctrl held
# ------------------------------------------------------------------
import math
import resource
import sys
from pathlib import Path

import numpy as np

import loop
import measure
import mismatch
import spicerun

DECK = Path(__file__).with_suffix(".sp")
INCLUDES = ["spice/rxdll.sp", spicerun.LANE_LOAD]
TRIMS = [f"trim_{edge}{stage}" for stage in range(1, 5) for edge in ("r", "f")]

# ---------------- stimulus ----------------
F_REF      = 2.0e9
DUTY       = 0.505
OFFSET_CAP = "1f"
STEPS      = 200

# ---------------- lock point search ----------------
# Two runs with the trims held in preset: the first at the mismatch bench's
# first point above the loop's preset vctrl, the second placed by its probe
# gain, and the lock point on the secant through them. The preset trims
# settle over about ten cycles after the enable, so the detector error is
# read over the last cycles of each run. The first run also gives the
# transfer times, which follow clk_div alone.
ENABLE_CYCLES = 1
SEARCH_CYCLES = 18
SEARCH_READ   = 4

# ---------------- run plan ----------------
# The preset and the gear end half a cycle after a transfer, so every
# update integrates whole windows in one gear.
FRAME_CYCLES    = 16
PRESET_CYCLES   = 16
RELEASE_LAG     = 0.5
GEAR_FRAMES     = 6
TRACK_FRAMES    = 4
RESIDUAL_FRAMES = 2
UNTRIMMED_MIN   = 4
SETTLE_MARGIN   = 0.3e-12

SIGNALS = ["v(ref_fb)", "v(xeq.sx)"] + [f"v(p{k})" for k in range(8)] + [f"v({name})" for name in TRIMS]


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    period = 1 / F_REF
    preset = loop.preset_at(env["process"], period)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # lock point and frame timing, trims held
    lock, transfers = search_lock(env, preset, period)
    plan = run_plan(transfers, period)

    # calibration gear, then tracking
    deck = compose(env, preset["band"], lock, period, plan["stop"], plan["release"], plan["gear"])
    spicerun.run(deck, env["dir"], "equaliser")
    data = spicerun.read_wrdata(env["dir"] / "equaliser.dat", SIGNALS)
    figures, trace, trims = evaluate(data, env["vdd"], period, plan)
    np.savetxt(env["dir"] / "equaliser_cycles.csv", trace, delimiter=",",
               header="p0_s,worst_s," + ",".join(f"error{k}_s" for k in range(8)))
    np.savetxt(env["dir"] / "equaliser_trims.csv", trims, delimiter=",",
               header="transfer_s," + ",".join(f"{name}_v" for name in TRIMS))

    figures["vctrl_v"] = round(lock, 5)
    figures["transistors"] = spicerun.deck_transistors(deck, deck_files(env))
    figures["cpu_s"] = round(loop.spent(before), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def deck_files(env):
    return [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]


def refpad_fins(env):
    """Fins of each type that give ref_fb the equaliser's gate load on P4."""
    area = spicerun.gate_area(deck_files(env), "rxdll_eq", "p4")
    fins = area / 20 / 2
    if fins < 1 or not float(fins).is_integer():
        raise spicerun.SimulationError(f"the equaliser's gate load on p4 is {area} fin nm, "
                                       "not a whole number of fin pairs at 20 nm")
    return int(fins)


def compose(env, band, vctrl, period, stop, release, gear):
    params = {
        "tper": f"{period:.6e}", "tlead": f"{period / 2:.6e}", "tstart": "0", "steps": STEPS,
        "tstop": f"{stop:.6e}", "tenable": f"{ENABLE_CYCLES * period:.6e}",
        "trelease": f"{release:.6e}", "tgear": f"{gear:.6e}",
        "vctrl": f"{vctrl:.6f}", "duty": DUTY, "offset_cap": OFFSET_CAP, "refpad_fins": refpad_fins(env),
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }
    return spicerun.compose(DECK, env["header"], env["netlist"], includes=INCLUDES, params=params)


# ---------------- lock point ----------------

def search_lock(env, preset, period):
    """vctrl at which P4 meets ref_fb with the trims held in preset, and the
    transfer ends of the first search run."""
    stop = SEARCH_CYCLES * period
    volts, errors, transfers = [], [], None
    estimate = preset["vctrl_start"] + mismatch.SEARCH_STEP
    for run in range(2):
        name = f"search{run}"
        deck = compose(env, preset["band"], estimate, period, stop, 2 * stop, 2 * stop)
        spicerun.run(deck.replace("equaliser.dat", f"{name}.dat"), env["dir"], name)
        data = spicerun.read_wrdata(env["dir"] / f"{name}.dat", SIGNALS)
        volts.append(estimate)
        errors.append(read_error(data, env["vdd"], period, stop))
        if transfers is None:
            _, transfers = measure.pulse_edges(data["time"], data["v(xeq.sx)"], env["vdd"] / 2, 0.0)
        print(f"equaliser: search run {run} at {estimate:.5f} V, P4 - ref_fb {errors[-1] * 1e12:.3f} ps",
              file=sys.stderr)
        if run == 0:
            estimate = mismatch.probe(estimate, errors[0], 0.0)
    if errors[0] == errors[1]:
        raise spicerun.SimulationError("the two search runs read the same detector error")
    return mismatch.secant(volts, errors, 0.0), transfers


def read_error(data, vdd, period, stop):
    """Mean detector error (P4 - ref_fb) over the last SEARCH_READ cycles before stop."""
    edges, errors = measure.detector_errors(data["time"], data["v(ref_fb)"], data["v(p4)"], vdd / 2, period)
    recent = errors[edges > stop - (SEARCH_READ + 1) * period]
    if recent.size < SEARCH_READ:
        raise spicerun.SimulationError(f"{recent.size} detector edges in the last cycles, need {SEARCH_READ}")
    return float(recent[-SEARCH_READ:].mean())


def run_plan(transfers, period):
    """Release, gear end and stop, each RELEASE_LAG after a transfer ends.
    Transfers repeat every frame from the first one of the search run."""
    if len(transfers) == 0:
        raise spicerun.SimulationError("the search run holds no transfer")
    frame = FRAME_CYCLES * period
    first = float(transfers[0])
    skip = max(0, math.ceil((PRESET_CYCLES * period - first) / frame))
    release = first + skip * frame + RELEASE_LAG * period
    gear = release + GEAR_FRAMES * frame
    return {"release": release, "gear": gear, "stop": gear + TRACK_FRAMES * frame, "frame": frame}


# ---------------- figures ----------------

def evaluate(data, vdd, period, plan):
    """Figures, the per-cycle trace and the trims at each transfer."""
    time, half = data["time"], vdd / 2
    release, frame, stop = plan["release"], plan["frame"], plan["stop"]

    # transfers must bracket the planned changes as in the search run
    rises, falls = measure.pulse_edges(time, data["v(xeq.sx)"], half, 0.0)
    window = (RELEASE_LAG + 0.25) * period
    for label, event in (("release", release), ("gear end", plan["gear"])):
        if not measure.follows_pulse(event, rises, falls, window):
            raise spicerun.SimulationError(f"the {label} at {event * 1e9:.3f} ns does not follow a transfer")
    updates = rises[rises > release]

    # intervals at the phase-buffer outputs, one row a reference cycle
    edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    recent = [times[times > (ENABLE_CYCLES + 2) * period] for times in edges]
    intervals = measure.phase_intervals(recent, period)
    spans = measure.phase_cycle_spans(recent, period)
    worst = measure.cycle_worst_errors(intervals, period)

    # before the first update, and over the last frames
    first_update = updates[0] if updates.size else stop
    untrimmed = measure.worst_mean_error(intervals, period, measure.cycles_inside(spans, release, first_update),
                                         UNTRIMMED_MIN)
    last = measure.cycles_inside(spans, stop - RESIDUAL_FRAMES * frame, stop)
    residual = measure.worst_mean_error(intervals, period, last, RESIDUAL_FRAMES * FRAME_CYCLES - 2)

    # An error that ends above the bound, or that starts below it and so
    # never came down, shows no settling. The run then reports one cycle
    # more than it ran, which no limit inside the run can pass.
    bound = 2 * residual + SETTLE_MARGIN
    recorded = spans[:, 1] <= stop
    settle = measure.cycles_to_settle(spans[recorded], worst[recorded], release, bound, period) \
        if bound < untrimmed else None
    if settle is None:
        print(f"equaliser: no settling from {untrimmed * 1e12:.3f} ps into {bound * 1e12:.3f} ps",
              file=sys.stderr)
        settle = math.ceil((stop - release) / period - 1e-9) + 1

    # detector error held before the release
    ref_edges, errors = measure.detector_errors(time, data["v(ref_fb)"], data["v(p4)"], half, period)
    held = errors[(ref_edges > release - (SEARCH_READ + 1) * period) & (ref_edges < release)]
    if held.size < SEARCH_READ:
        raise spicerun.SimulationError(f"{held.size} detector edges before the release, need {SEARCH_READ}")

    # trims just before each transfer after the release, and at the end
    reads = np.append(updates[updates < stop] - period / 4, time[-1])
    trims = np.column_stack([reads] + [measure.sample_at(time, data[f"v({name})"], reads) for name in TRIMS])
    final = trims[-1, 1:]

    figures = {
        "residual_ps": round(residual * 1e12, 3),
        "settle_cycles": settle,
        "untrimmed_ps": round(untrimmed * 1e12, 3),
        "settle_bound_ps": round(bound * 1e12, 3),
        "worst_last_ps": round(float(worst[last].max()) * 1e12, 3),
        "updates": int(np.count_nonzero(updates < stop)),
        "lock_error_ps": round(float(held[-SEARCH_READ:].mean()) * 1e12, 3),
        "trim_spread_mv": round(float(np.ptp(final)) * 1e3, 2),
        "trim_mean_mv": round(float(final.mean() - vdd / 2) * 1e3, 2),
        "cycles_run": int(worst.size),
    }
    trace = np.column_stack([spans[:, 0], worst, intervals - period / 8])
    return figures, trace, trims


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"equaliser: {error}", file=sys.stderr)
        sys.exit(1)
