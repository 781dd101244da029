# ------------------------------------------------------------------
# mismatch.py  Closed loop with 20 mV sigma threshold mismatch
# ------------------------------------------------------------------
import resource
import sys
from pathlib import Path

import numpy as np

import detector
import line
import loop
import measure
import mismatch_budget
import offsets
import spicerun

# ---------------- lock point search on the line deck ----------------
# The first run sits SEARCH_STEP above the loop's preset vctrl, near the
# nominal lock point. The second is placed with a typical gain of the line,
# which only chooses the probe, and secant steps follow. The closed loop
# then starts at the last estimate.
SEARCH_STEP   = 0.035
PROBE_GAIN    = 0.8e9       # V/s of detector error, about 0.8 mV a ps
PROBE_LIMIT   = 0.060
SEARCH_RUNS   = 3
SEARCH_CYCLES = 2

# ---------------- confirming run, in reference cycles ----------------
# The equaliser stays held. The held trims recover from the line's start
# with a time constant of about ten cycles, so the lock rule is judged only
# after SETTLE_CYCLES. The run then holds rxdll_lockdet's 16 clk_div samples
# and the two clk_div edges that u_flag_sync adds before its counter sees
# the last of them, with room for clk_div's phase against the start.
F_REF           = 2.0e9
ENABLE_CYCLES   = 2
SETTLE_CYCLES   = 24
DIVIDE          = 4
QUALIFY_SAMPLES = 16
SYNC_LATENCY    = 2
CYCLES          = ENABLE_CYCLES + SETTLE_CYCLES + DIVIDE * (QUALIFY_SAMPLES + SYNC_LATENCY) + 1
STEPS           = 100
FLAGS           = ("inwin", "harm", "below", "above")


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    seed = seed_number(env["seed"])
    period = 1 / F_REF
    process = env["process"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # skew at which the pump's net charge is zero, which places P4 for the search
    preset = loop.preset_at(process, period)
    detector_spe, detector_cpu = detector.static_offset(env, seed, preset["vctrl_start"] + SEARCH_STEP, period)
    line_start = loop.spent(before)

    # untrimmed intervals on the line held where P4 sits that far from ref_fb,
    # and the nominal line's own at its lock, which the equaliser removes
    lock, searched = search_lock(env, seed, preset, period, detector_spe)
    intervals = searched[-1]["intervals"]
    own = nominal_errors(env, preset, period)

    # closed loop from that state, judged by rxdll_lockdet's count
    loop_start = loop.spent(before)
    judged, settled, deck = confirm(env, seed, preset["band"], lock, period)
    print(f"mismatch: CPU s detector {detector_cpu:.1f}, line {loop_start - line_start:.1f}, "
          f"closed loop {loop.spent(before) - loop_start:.1f}", file=sys.stderr)
    if judged["declared"] is None:
        print(f"mismatch: lock not declared, {judged['qualifying']} of {judged['judged']} samples qualify",
              file=sys.stderr)

    figures = {"locked": int(judged["locked"]), "qualifying_samples": judged["qualifying"]}
    if judged["declared"] is not None:
        figures["lock_sample"] = judged["declared"]
    figures.update({
        "settled": settled["locked"],
        "spe_ps": round(judged["spe"] * 1e12, 3),
        "detector_spe_ps": round(detector_spe * 1e12, 3),
        "untrimmed_ps": round(line.worst_error(intervals, period) * 1e12, 3),
        "untrimmed_rms_ps": round(interval_rms(intervals, period) * 1e12, 3),
        "untrimmed_sigma_ps": round(mismatch_sigma(intervals, own, period) * 1e12, 3),
        "nominal_rms_ps": round(error_rms(own) * 1e12, 3),
        "line_error_ps": round((float(np.mean(searched[-1]["errors"])) - detector_spe) * 1e12, 3),
        "vctrl_start_v": round(lock, 5),
        "vctrl_drift_mv": settled["vctrl_drift_mv"],
        "transistors": loop.transistors(deck, env),
        "cpu_s": round(loop.spent(before), 1),
    })
    for name, value in figures.items():
        print(f"{name} = {value}")


def seed_number(text):
    """The seed as a whole number; the command line's --at passes 101 as 101.0."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"mismatch seed {text!r} is not a number") from None
    if not value.is_integer():
        raise ValueError(f"mismatch seed {text!r} is not a whole number")
    return int(value)


# ---------------- lock point ----------------

def search_lock(env, seed, preset, period, target):
    """Secant search for the vctrl at which the line's mean detector error
    equals target, SEARCH_RUNS runs of the line deck. Returns the last
    estimate and the results of every run."""
    volts, errors, results = [], [], []
    estimate = preset["vctrl_start"] + SEARCH_STEP
    for run in range(SEARCH_RUNS):
        result, _ = line.simulate(env, preset["band"], estimate, period, SEARCH_CYCLES, seed=seed,
                                  name=f"line{run}")
        volts.append(estimate)
        errors.append(float(np.mean(result["errors"])))
        results.append(result)
        # two runs a few uV apart can read the same error once the search has
        # landed, which leaves no slope, so the last run stands
        if run > 0 and errors[-1] == errors[-2]:
            break
        estimate = probe(estimate, errors[0], target) if run == 0 else \
            secant(volts[-2:], errors[-2:], target)
    return estimate, results


def nominal_errors(env, preset, period):
    """Interval errors of the line without mismatch at zero detector error,
    from two runs and a linear step between them."""
    runs = []
    estimate = preset["vctrl_start"] + SEARCH_STEP
    for run in range(2):
        result, _ = line.simulate(env, preset["band"], estimate, period, SEARCH_CYCLES, name=f"nominal{run}")
        error = float(np.mean(result["errors"]))
        runs.append((estimate, error, line.interval_errors(result["intervals"], period)))
        estimate = probe(estimate, error, 0.0)
    _, errors = mismatch_budget.relock(*runs)
    return errors


def mismatch_sigma(intervals, nominal, period):
    """RMS over the eight phases of the interval errors less the nominal
    line's own, the part that mismatch adds."""
    nominal = eight_errors(nominal)
    errors = line.interval_errors(intervals, period) - nominal
    return float(np.sqrt(np.mean(errors ** 2)))


def error_rms(errors):
    """RMS of eight interval errors."""
    errors = eight_errors(errors)
    return float(np.sqrt(np.mean(errors ** 2)))


def eight_errors(errors):
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"interval errors are not numbers: {errors!r}") from None
    if errors.shape != (8,) or not np.all(np.isfinite(errors)):
        raise ValueError(f"interval errors must be eight numbers, got {errors}")
    return errors


def probe(vctrl, error, target):
    """Second search point: a late P4 (error above target) wants a faster
    line, so a higher vctrl, by a typical gain and within PROBE_LIMIT."""
    step = float(np.clip((error - target) * PROBE_GAIN, -PROBE_LIMIT, PROBE_LIMIT))
    if abs(step) < 0.002:
        step = 0.002
    return vctrl + step


def secant(volts, errors, target):
    """vctrl where the line through two (vctrl, error) points reaches target."""
    (v0, v1), (e0, e1) = volts, errors
    return mismatch_budget.secant_step((v0, e0 - target), (v1, e1 - target))


# ---------------- confirming run ----------------

def confirm(env, seed, band, vctrl, period):
    # Some seeds at ff stop on a too-small time step a cycle after the line's
    # enable, so such a run is repeated once with half the step.
    deck = spicerun.with_finer_step(lambda steps: confirm_run(env, seed, band, vctrl, period, steps),
                                    STEPS, "mismatch: confirming run")
    data = spicerun.read_wrdata(Path(env["dir"]) / "loop.dat", loop.SIGNALS + ["v(clk_div)"])
    ref_edges, errors, _, settled, _, _ = loop.lock_window(data, env["vdd"], period,
                                                           DIVIDE * QUALIFY_SAMPLES)
    judged = qualification(data["time"], data["v(clk_div)"], {name: data[f"v({name})"] for name in FLAGS},
                           env["vdd"], (ENABLE_CYCLES + SETTLE_CYCLES) * period, period)
    judged["spe"] = window_error(ref_edges, errors, judged["window"], period)
    return judged, settled, deck


def confirm_run(env, seed, band, vctrl, period, steps):
    stop = CYCLES * period
    params = loop.deck_params(env["process"], period, ENABLE_CYCLES * period, stop, steps=steps,
                              equaliser=stop + period)
    params["vctrl_start"] = f"{vctrl:.6f}"
    params["band0"], params["band1"], params["band2"] = band & 1, (band >> 1) & 1, (band >> 2) & 1
    deck = spicerun.compose(loop.DECK, env["header"], env["netlist"],
                            includes=loop.INCLUDES, params=params)
    text = offsets.apply(deck, offsets.table(seed, spicerun.deck_device_paths(deck, loop.deck_files(env))))
    spicerun.run(text, env["dir"], "mismatch")
    return deck


# ---------------- lock qualification ----------------

def qualification(time, clk_div, flags, vdd, start, period,
                  samples=QUALIFY_SAMPLES, latency=SYNC_LATENCY):
    """rxdll_lockdet's lock qualification from start on.

    Every flag of FLAGS is read at each rising clk_div edge after start. A
    sample qualifies with inwin high and harm, below and above low, and any
    other sample restarts the count. The synchroniser hands a sample to the
    counter latency edges later, so only samples whose count falls inside
    the record are judged, and fewer than samples of them is an error.

    Returns the number of judged and qualifying samples, the clk_div edge
    (counted from 1 after start) at which qualified would rise or None,
    and the window of samples that the verdict rests on.
    """
    time, clock = measure._waveform(time, clk_div, "clk_div")
    vdd = measure._number("vdd", vdd, positive=True)
    period = measure._number("period", period, positive=True)
    start = measure._number("start", start)
    if flags is None or set(flags) != set(FLAGS):
        raise ValueError(f"flags must be exactly {', '.join(FLAGS)}, got {sorted(flags or [])}")
    levels = {name: measure._waveform(time, flags[name], name)[1] for name in FLAGS}

    # rising clk_div edges, a divided reference period apart
    edges = measure.crossings(time, clock, vdd / 2, "rise")
    edges = edges[edges > start]
    spacing = np.diff(edges)
    if spacing.size and np.any(np.abs(spacing - DIVIDE * period) > 0.1 * period):
        raise ValueError(f"clk_div edges are {spacing.min():.4g} to {spacing.max():.4g} s apart, "
                         f"not {DIVIDE} reference periods")
    judged = edges[:max(edges.size - latency, 0)]
    if judged.size < samples:
        raise ValueError(f"the record holds {judged.size} clk_div samples after {start:.4g} s "
                         f"with the synchroniser's latency, the rule needs {samples}")

    # sample of every flag at each edge
    high = {name: np.interp(judged, time, levels[name]) > vdd / 2 for name in FLAGS}
    good = high["inwin"] & ~high["harm"] & ~high["below"] & ~high["above"]

    # consecutive count as rxdll_lockdet keeps it
    count, declared = 0, None
    for index, ok in enumerate(good):
        count = count + 1 if ok else 0
        if count == samples:
            declared = index
            break
    last = declared if declared is not None else samples - 1
    return {
        "judged": int(judged.size),
        "qualifying": int(np.sum(good)),
        "locked": declared is not None,
        "declared": None if declared is None else declared + 1 + latency,
        "window": (float(judged[last - samples + 1]), float(judged[last])),
    }


def window_error(ref_edges, errors, window, period, samples=QUALIFY_SAMPLES):
    """Mean detector error of the reference cycles that the window's clk_div
    samples cover, DIVIDE of them for each sample."""
    ref_edges = measure._increasing("reference edges", ref_edges, 2)
    errors = np.asarray(errors, dtype=float)
    if errors.shape != ref_edges.shape or not np.all(np.isfinite(errors)):
        raise ValueError("detector errors must be one finite number for each reference edge")
    first, last = window
    inside = (ref_edges > first - DIVIDE * period) & (ref_edges <= last)
    if np.sum(inside) != DIVIDE * samples:
        raise ValueError(f"the window holds {int(np.sum(inside))} detector errors, not {DIVIDE * samples}")
    return float(np.mean(errors[inside]))


def interval_rms(intervals, period):
    """RMS over the eight phases of the mean interval error against T/8,
    an estimate of the interval error sigma of one part."""
    return mismatch_sigma(intervals, np.zeros(8), period)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)
