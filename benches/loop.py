# ------------------------------------------------------------------
# loop.py  Closed-loop lock run and its figures
# ------------------------------------------------------------------
import os
import resource
import sys
from pathlib import Path

import numpy as np

import measure
import model
import modelfit
import spicerun

DECK = Path(__file__).with_suffix(".sp")
INCLUDES = ["spice/rxdll.sp", spicerun.LANE_LOAD]   # the IP and the lane loads that the deck instantiates

# ---------------- preset per corner and reference ----------------
# Band code and starting vctrl. The start lies below the lock point, so the
# line begins slow and P4 late by about 40 ps. The 1.6 and 2.4 GHz runs are
# a make target at tt alone.
PRESET = {
    ("tt", 2.0): {"band": 3, "vctrl_start": 0.315},
    ("ss", 2.0): {"band": 1, "vctrl_start": 0.297},
    ("ff", 2.0): {"band": 6, "vctrl_start": 0.324},
    ("tt", 1.6): {"band": 4, "vctrl_start": 0.311},
    ("tt", 2.4): {"band": 1, "vctrl_start": 0.266},
}

# ---------------- run plan, in reference cycles ----------------
# The equaliser is held for the main loop's decay, long enough at every
# corner for the fit to see the loop settle onto its static offset. After
# the release the equaliser makes its first updates and the figures are
# read over the last WINDOW cycles.
F_REF          = 2.0e9
ENABLE_CYCLES  = 8
EQ_HOLD_CYCLES = {"tt": 32, "ss": 32, "ff": 32}
CYCLES         = {"tt": 104, "ss": 104, "ff": 104}
WINDOW         = 32

# ---------------- decay ----------------
# Least step of the held response that the decay fit accepts
DECAY_FLOOR = 0.3e-12

# ---------------- lock rule ----------------
# Over the window: peak to peak and mean of the detector error, vctrl drift
LOCK_PP          = 2e-12
LOCK_MEAN        = 8e-12
LOCK_DRIFT       = 1e-3

# ---------------- model comparison ----------------
# The model repeats the release with the equaliser held, on a table of the
# locked band from just below the preset vctrl to past the lock point.
TABLE_STEPS    = np.arange(-12, 61, 12) * 1e-3
MODEL_CYCLES   = 100
MODEL_SETTLED  = 16

SIGNALS = ["v(ckp)", "v(xdll.ref_fb)", "v(xdll.vctrl)", "i(vdd_ip)",
           "v(inwin)", "v(harm)", "v(below)", "v(above)"] + [f"v(p{k})" for k in range(8)]


def main():
    corner = spicerun.corner()
    corner["dir"].mkdir(parents=True, exist_ok=True)
    f_ghz = float(os.environ.get("SIGNOFF_F_REF_GHZ", F_REF / 1e9))
    period = 1e-9 / f_ghz
    process = corner["process"]
    cycles = int(sys.argv[1]) if len(sys.argv) > 1 else CYCLES[process]
    enable = ENABLE_CYCLES * period
    equaliser = (ENABLE_CYCLES + EQ_HOLD_CYCLES[process]) * period
    params = deck_params(process, period, enable, cycles * period, equaliser=equaliser)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # model of the same release, from this corner's block runs
    modelled = model_release(corner, process, period)
    model_cpu = spent(before)

    # transistors
    deck = spicerun.compose(DECK, corner["header"], corner["netlist"],
                            includes=INCLUDES, params=params)
    spicerun.run(deck, corner["dir"], "loop")
    data = spicerun.read_wrdata(corner["dir"] / "loop.dat", SIGNALS)
    figures, trace = evaluate(data, corner["vdd"], period, equaliser)
    np.savetxt(Path(corner["dir"]) / "loop_trace.csv", trace, delimiter=",",
               header="ref_edge_s,phase_error_s,vctrl_v")

    # comparison on the decay with the equaliser held
    compared = compare(trace, equaliser, modelled, period)
    report(compared, modelled, trace, corner["dir"], model_cpu)
    figures["model_bw_mhz"] = round(compared["model_bw"] / 1e6, 2)
    figures["model_decay_per_cycle"] = round(compared["model_decay"], 4)
    figures["agreement_pct"] = round(compared["agreement"], 2)
    figures["vctrl_slope_ratio"] = round(compared["slope_ratio"], 4)
    figures["transistors"] = transistors(deck, corner)
    figures["cpu_s"] = round(spent(before), 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def spent(before):
    now = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime)


def deck_params(process, period, enable, stop, steps=200, equaliser=None, lead=None, start=0.0):
    preset = preset_at(process, period)
    band = preset["band"]
    return {
        "tper": f"{period:.6e}",
        "tlead": f"{period / 2 if lead is None else lead:.6e}",
        "tstart": f"{start:.6e}",
        "steps": steps,
        "tstop": f"{stop:.6e}",
        "tenable": f"{enable:.6e}",
        "teq": f"{enable if equaliser is None else equaliser:.6e}",
        "vctrl_start": preset["vctrl_start"],
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }


def transistors(deck, corner):
    return spicerun.deck_transistors(deck, deck_files(corner))


def deck_files(corner):
    """The netlist files that a composed loop deck reads."""
    return [corner["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]


# ---------------- model of the release ----------------

def model_release(env, process, period):
    """Phase error a cycle of the model released from the loop run's preset.

    Only the blocks that act in the held decay are measured: the locked
    band's delay around its lock point, the pump and detector, and the filter.
    """
    preset = preset_at(process, period)
    band, start = preset["band"], preset["vctrl_start"]
    levels, _ = model.measure_levels(env)
    volts = start + TABLE_STEPS
    delays, _ = model.measure_band(env, band, volts)
    lock = measure.control_at_delay(volts, delays, period / 8)
    if lock is None:
        raise spicerun.SimulationError(f"band {band} does not lock inside {volts[0]:.3f} to {volts[-1]:.3f} V")
    pumped, _ = model.measure_pump(env, lock)
    leak, _, _ = model.measure_leak(env, levels)
    preset_tau, _ = model.measure_preset(env, levels)
    cap, _ = model.measure_cap(env, levels)

    params = model.loop_params(env["vdd"], volts, {band: delays}, pumped, cap, leak, levels, preset_tau)
    params_file = env["dir"] / "loop_model.params"
    params_file.write_text(modelfit.parameter_text(params, partial=True))

    binary = model.compile_model(env["dir"])
    fmt = "{:.6e}".format
    results, _, errors = model.run_model(binary, params_file, env["dir"], "loop_release", ("band",),
                                         case="step", fref=fmt(1 / period), duty=0.5, step=fmt(0.0),
                                         cycles=MODEL_CYCLES, band=band, vctrl=f"{start:.6f}",
                                         settle=0, hold_eq=1)
    if int(results["band"]) != band:
        raise spicerun.SimulationError(f"the model ran band {int(results['band'])}, not {band}")
    return {"errors": errors, "band": band, "vctrl": start, "lock": lock,
            "icp": (pumped["icp_up"] + pumped["icp_dn"]) / 2, "cap": cap}


def preset_at(process, period):
    key = (process, round(1e-9 / period, 3))
    if key not in PRESET:
        raise spicerun.SimulationError(f"no preset for {key[0]} at {key[1]} GHz")
    return PRESET[key]


def compare(trace, equaliser, modelled, period):
    """Bandwidths, agreement and vctrl slope of the transistor and model
    responses over the cycles in which the loop run holds the equaliser.

    Both decays are fitted by the same estimator over the same cycles. The
    slope of vctrl per unit of phase error on the transistor trace is given
    against the model's Icp/C.
    """
    trace = np.asarray(trace, dtype=float)
    if trace.ndim != 2 or trace.shape[1] != 3:
        raise ValueError(f"the trace must be cycles x (edge, error, vctrl), got shape {trace.shape}")
    edges, errors, vctrl = trace[:, 0], trace[:, 1], trace[:, 2]
    inside = edges < measure._number("equaliser", equaliser)
    held, held_vctrl = errors[inside], vctrl[inside]
    final = float(measure.window(errors, WINDOW).mean())
    model_errors = measure._series("model errors", modelled["errors"], 2)
    model_final = modelfit.settled_value(model_errors, MODEL_SETTLED)
    if model_errors.size < held.size:
        raise ValueError(f"the model ran {model_errors.size} cycles, the transistors held {held.size}")

    # decays and bandwidths
    decay = measure.step_decay(held, DECAY_FLOOR)
    model_decay = measure.step_decay(model_errors[:held.size], DECAY_FLOOR)
    bandwidth = measure.bandwidth_3db(decay, 1 / period)
    model_bw = measure.bandwidth_3db(model_decay, 1 / period)
    response = modelfit.response_difference_pct(held, model_errors, final, model_final, held.size)
    spread = modelfit.bandwidth_difference_pct(bandwidth, model_bw)

    # vctrl step per unit of error against the model's pump over its filter
    pump = measure._number("icp", modelled["icp"], positive=True) / \
        measure._number("cap", modelled["cap"], positive=True)
    slope = measure.control_slope(held, held_vctrl)
    return {
        "bw": bandwidth, "model_bw": model_bw, "decay": decay, "model_decay": model_decay,
        "response": response, "bandwidth": spread,
        "agreement": modelfit.agreement_pct(response, spread),
        "measured": modelfit.normalised_response(held, final),
        "modelled": modelfit.normalised_response(model_errors[:held.size], model_final),
        "final": final, "model_final": model_final,
        "slope": slope, "pump_slope": pump, "slope_ratio": slope / pump,
    }


def report(compared, modelled, trace, workdir, model_cpu):
    """The two normalised responses as a table in the log, and as a file."""
    errors, vctrl = trace[:, 1], trace[:, 2]
    print(f"Model comparison: band {modelled['band']}, preset vctrl {modelled['vctrl']:.4f} V "
          f"(transistors {vctrl[0]:.4f} V at the first detector edge), model lock point "
          f"{modelled['lock']:.4f} V, pump {modelled['icp'] * 1e6:.1f} uA, filter {modelled['cap'] * 1e12:.3f} pF")
    print(f"Start error {errors[0] * 1e12:.2f} ps on transistors and {modelled['errors'][0] * 1e12:.2f} ps "
          f"in the model, settled at {compared['final'] * 1e12:.3f} and {compared['model_final'] * 1e12:.3f} ps")
    print(f"Bandwidth {compared['bw'] / 1e6:.2f} MHz on transistors and {compared['model_bw'] / 1e6:.2f} MHz "
          f"in the model (decay {compared['decay']:.4f} and {compared['model_decay']:.4f} a cycle, fitted over "
          f"cycles 1 to {len(compared['measured']) - 1}), {compared['bandwidth']:.2f} % apart; responses at most "
          f"{compared['response']:.2f} % of the step apart; block runs and model took {model_cpu:.1f} CPU s")
    print(f"vctrl steps {compared['slope'] * 1e-9:.4f} mV/ps of phase error on transistors against "
          f"Icp/C {compared['pump_slope'] * 1e-9:.4f} mV/ps in the model, ratio {compared['slope_ratio']:.4f}")
    print(f"{'cycle':>5}  {'transistors':>11}  {'model':>7}  {'difference':>10}")
    rows = np.column_stack([compared["measured"], compared["modelled"]])
    for n, (one, other) in enumerate(rows):
        print(f"{n:5d}  {one:11.4f}  {other:7.4f}  {other - one:+10.4f}")
    np.savetxt(Path(workdir) / "loop_agreement.csv", np.column_stack([np.arange(len(rows)), rows]),
               delimiter=",", header="cycle,transistors,model")


# ---------------- figures ----------------

def evaluate(data, vdd, period, equaliser):
    """Figures of one lock run and its per-cycle trace (reference edge, phase error, vctrl).

    The decay that sets the bandwidth is read before the equaliser's release
    at time equaliser, and every other figure over the last WINDOW cycles.
    """
    ref_edges, errors, vctrl, figures, _, _ = lock_window(data, vdd, period, WINDOW)

    # main loop's own decay, equaliser held
    held = errors[ref_edges < equaliser]
    decay = measure.step_decay(held, DECAY_FLOOR)
    bandwidth = measure.bandwidth_3db(decay, 1.0 / period)

    figures.update({
        "start_error_ps": round(errors[0] * 1e12, 2),
        "bw_mhz": round(bandwidth / 1e6, 2),
        "decay_per_cycle": round(decay, 4),
        "cycles_run": len(errors),
    })
    return figures, np.column_stack([ref_edges, errors, vctrl])


def lock_window(data, vdd, period, count):
    """Reference edges, detector errors, vctrl at each edge, the lock rule's
    verdict with the window's figures, the intervals of each cycle of the
    last count cycles, and the verdict of each check of the rule."""
    time = data["time"]
    half = vdd / 2

    # detector phase error, one value a reference cycle
    ref_edges, errors = measure.detector_errors(time, data["v(xdll.ref_fb)"], data["v(p4)"], half, period)
    last = measure.window(errors, count)
    vctrl = np.interp(ref_edges, time, data["v(xdll.vctrl)"])
    drift = measure.drift(measure.window(vctrl, count))

    # phases against the forwarded clock
    ck_edges = measure.crossings(time, data["v(ckp)"], half, "rise")
    phase_edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    start = ck_edges[-count - 1]
    recent = [edges[edges >= start] for edges in phase_edges]
    intervals = measure.phase_intervals(recent, period)
    spacing = measure.mean_spacing_error(intervals, period)
    worst_interval = measure.spacing_error(intervals, period)
    _, jitter = measure.phase_jitter(recent, ck_edges[ck_edges >= start], period)
    insertion = measure.insertion_delay(recent, ck_edges, period)
    power = measure.average_power(time, data["i(vdd_ip)"], vdd, start, time[-1], convention="ngspice")

    # monitor and window flags half a cycle after each reference edge
    reads = measure.window(ref_edges, count) + period / 2
    reads = reads[reads < time[-1]]
    flags = measure.flags_held(time, [data["v(inwin)"]], reads, vdd, high=True) and \
        measure.flags_held(time, [data[f"v({name})"] for name in ("harm", "below", "above")],
                           reads, vdd, high=False)

    checks = {
        "settled": measure.settled(last, count, LOCK_PP, LOCK_MEAN),
        "intervals": worst_interval < period / 32,
        "flags": flags,
        "drift": abs(drift) < LOCK_DRIFT,
    }
    for name, passed in checks.items():
        if not passed:
            print(f"loop: lock check {name} fails", file=sys.stderr)

    figures = {
        "locked": int(all(checks.values())),
        "spe_ps": round(last.mean() * 1e12, 3),
        "dj_ps": round(jitter * 1e12, 3),
        "spacing_ps": round(spacing * 1e12, 3),
        "vctrl_drift_mv": round(drift * 1e3, 3),
        "power_mw": round(power * 1e3, 3),
        "insertion_ps": round(insertion * 1e12, 2),
    }
    return ref_edges, errors, vctrl, figures, intervals, checks


if __name__ == "__main__":
    main()
