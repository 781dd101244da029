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
# The equaliser stays held. rxdll_ctrl declares lock after 16 reference
# cycles with inwin asserted and harm, below and above low. The held trims
# recover from the line's start with a time constant of about ten cycles,
# and inside a window right after it no seed held inwin at ff, so the window
# follows 24 cycles of settling.
F_REF         = 2.0e9
ENABLE_CYCLES = 2
SETTLE_CYCLES = 24
WINDOW        = 16
STEPS         = 200


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    seed = seed_number(env["seed"])
    period = 1 / F_REF
    process = env["process"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # static phase error: the skew at which the pump's net charge is zero
    preset = loop.preset_at(process, period)
    spe, detector_cpu = detector.static_offset(env, seed, preset["vctrl_start"] + SEARCH_STEP, period)
    line_start = loop.spent(before)

    # untrimmed intervals on the line held where P4 sits that far from ref_fb,
    # and the nominal line's own at its lock, which the equaliser removes
    lock, searched = search_lock(env, seed, preset, period, spe)
    intervals = searched[-1]["intervals"]
    own = nominal_errors(env, preset, period)

    # closed loop from that state, for the lock rule
    loop_start = loop.spent(before)
    figures, checks, deck = confirm(env, seed, preset["band"], lock, period)
    print(f"mismatch: CPU s detector {detector_cpu:.1f}, line {loop_start - line_start:.1f}, "
          f"closed loop {loop.spent(before) - loop_start:.1f}", file=sys.stderr)
    figures = {
        "locked": int(checks["flags"]),
        "settled": figures["locked"],
        "spe_ps": round(spe * 1e12, 3),
        "untrimmed_ps": round(line.worst_error(intervals, period) * 1e12, 3),
        "untrimmed_rms_ps": round(interval_rms(intervals, period) * 1e12, 3),
        "untrimmed_sigma_ps": round(mismatch_sigma(intervals, own, period) * 1e12, 3),
        "loop_spe_ps": figures["spe_ps"],
        "line_error_ps": round((float(np.mean(searched[-1]["errors"])) - spe) * 1e12, 3),
        "vctrl_start_v": round(lock, 5),
        "vctrl_drift_mv": figures["vctrl_drift_mv"],
        "transistors": loop.transistors(deck, env),
        "cpu_s": round(loop.spent(before), 1),
    }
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
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (8,) or not np.all(np.isfinite(nominal)):
        raise ValueError(f"nominal interval errors must be eight numbers, got {nominal}")
    errors = line.interval_errors(intervals, period) - nominal
    return float(np.sqrt(np.mean(errors ** 2)))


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
    data = spicerun.read_wrdata(Path(env["dir"]) / "loop.dat", loop.SIGNALS)
    _, _, _, figures, _, checks = loop.lock_window(data, env["vdd"], period, WINDOW)
    return figures, checks, deck


def confirm_run(env, seed, band, vctrl, period, steps):
    cycles = ENABLE_CYCLES + SETTLE_CYCLES + WINDOW + 1
    stop = cycles * period
    params = loop.deck_params(env["process"], period, ENABLE_CYCLES * period, stop, steps=steps,
                              equaliser=stop + period)
    params["vctrl_start"] = f"{vctrl:.6f}"
    params["band0"], params["band1"], params["band2"] = band & 1, (band >> 1) & 1, (band >> 2) & 1
    deck = spicerun.compose(loop.DECK, env["header"], env["netlist"],
                            includes=loop.INCLUDES, params=params)
    text = offsets.apply(deck, offsets.table(seed, spicerun.deck_device_paths(deck, loop.deck_files(env))))
    spicerun.run(text, env["dir"], "mismatch")
    return deck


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
