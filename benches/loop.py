# ------------------------------------------------------------------
# loop.py  Closed-loop lock run and its figures
# ------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np

import measure
import spicerun

# ---------------- preset per corner and reference ----------------
# Band code and starting vctrl. The start lies below the lock point, so the
# line begins slow and P4 late by about 40 ps. The 1.6 and 2.4 GHz runs are
# a make target at tt alone.
PRESET = {
    ("tt", 2.0): {"band": 3, "vctrl_start": 0.312},
    ("ss", 2.0): {"band": 1, "vctrl_start": 0.287},
    ("ff", 2.0): {"band": 6, "vctrl_start": 0.311},
    ("tt", 1.6): {"band": 4, "vctrl_start": 0.306},
    ("tt", 2.4): {"band": 2, "vctrl_start": 0.309},
}

# ---------------- run plan, in reference cycles ----------------
# The equaliser is released after the main loop's decay and the figures are
# read over the last WINDOW cycles. ff settles fastest and costs most a
# cycle, so it runs shortest.
F_REF          = 2.0e9
ENABLE_CYCLES  = 8
EQ_HOLD_CYCLES = {"tt": 32, "ss": 32, "ff": 16}
CYCLES         = {"tt": 104, "ss": 104, "ff": 88}
WINDOW         = 32

# ---------------- lock rule ----------------
# Over the window: peak to peak and mean of the detector error, vctrl drift
DECAY_STEP_FLOOR = 0.3e-12
LOCK_PP          = 2e-12
LOCK_MEAN        = 8e-12
LOCK_DRIFT       = 1e-3

SIGNALS = ["v(ckp)", "v(xdll.ref_fb)", "v(xdll.vctrl)", "i(vdd_ip)",
           "v(inwin)", "v(harm)", "v(below)", "v(above)"] + [f"v(p{k})" for k in range(8)]


def main():
    corner = spicerun.corner()
    f_ghz = float(os.environ.get("SIGNOFF_F_REF_GHZ", F_REF / 1e9))
    period = 1e-9 / f_ghz
    process = corner["process"]
    cycles = int(sys.argv[1]) if len(sys.argv) > 1 else CYCLES[process]
    enable = ENABLE_CYCLES * period
    equaliser = (ENABLE_CYCLES + EQ_HOLD_CYCLES[process]) * period
    params = deck_params(process, period, enable, cycles * period, equaliser=equaliser)
    deck = spicerun.compose(Path(__file__).with_suffix(".sp"), corner["header"], corner["netlist"],
                            includes=["spice/rxdll.sp"], params=params)
    _, cpu = spicerun.run(deck, corner["dir"], "loop")
    data = spicerun.read_wrdata(corner["dir"] / "loop.dat", SIGNALS)
    figures, trace = evaluate(data, corner["vdd"], period, equaliser)
    np.savetxt(Path(corner["dir"]) / "loop_trace.csv", trace, delimiter=",",
               header="ref_edge_s,phase_error_s,vctrl_v")
    figures["transistors"] = transistors(deck, corner)
    figures["cpu_s"] = round(cpu, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def deck_params(process, period, enable, stop, steps=200, equaliser=None, lead=None, start=0.0):
    key = (process, round(1e-9 / period, 3))
    if key not in PRESET:
        raise spicerun.SimulationError(f"no preset for {key[0]} at {key[1]} GHz")
    preset = PRESET[key]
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
    return spicerun.deck_transistors(deck, [corner["netlist"], spicerun.ROOT / "spice/rxdll.sp"])


# ---------------- figures ----------------

def evaluate(data, vdd, period, equaliser):
    """Figures of one lock run and its per-cycle trace (reference edge, phase error, vctrl).

    The decay that sets the bandwidth is read before the equaliser's release
    at time equaliser, and every other figure over the last WINDOW cycles.
    """
    time = data["time"]
    half = vdd / 2

    # detector phase error, one value a reference cycle
    ref_edges, errors = measure.detector_errors(time, data["v(xdll.ref_fb)"], data["v(p4)"], half, period)
    last = measure.window(errors, WINDOW)
    vctrl = np.interp(ref_edges, time, data["v(xdll.vctrl)"])
    drift = measure.drift(measure.window(vctrl, WINDOW))

    # main loop's own decay, equaliser held
    held = errors[ref_edges < equaliser]
    decay = measure.step_decay_ratio(held, DECAY_STEP_FLOOR)
    bandwidth = measure.bandwidth_3db(decay, 1.0 / period)

    # phases against the forwarded clock
    ck_edges = measure.crossings(time, data["v(ckp)"], half, "rise")
    phase_edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    start = ck_edges[-WINDOW - 1]
    recent = [edges[edges >= start] for edges in phase_edges]
    intervals = measure.phase_intervals(recent, period)
    spacing = measure.mean_spacing_error(intervals, period)
    worst_interval = measure.spacing_error(intervals, period)
    _, jitter = measure.phase_jitter(recent, ck_edges[ck_edges >= start], period)
    insertion = measure.insertion_delay(recent, ck_edges, period)
    power = measure.average_power(time, data["i(vdd_ip)"], vdd, start, time[-1], convention="ngspice")

    # monitor and window flags half a cycle after each reference edge
    reads = measure.window(ref_edges, WINDOW) + period / 2
    reads = reads[reads < time[-1]]
    flags = measure.flags_held(time, [data["v(inwin)"]], reads, vdd, high=True) and \
        measure.flags_held(time, [data[f"v({name})"] for name in ("harm", "below", "above")],
                           reads, vdd, high=False)

    checks = {
        "settled": measure.settled(last, WINDOW, LOCK_PP, LOCK_MEAN),
        "intervals": worst_interval < period / 32,
        "flags": flags,
        "drift": abs(drift) < LOCK_DRIFT,
    }
    for name, passed in checks.items():
        if not passed:
            print(f"loop: lock check {name} fails", file=sys.stderr)

    figures = {
        "locked": int(all(checks.values())),
        "start_error_ps": round(errors[0] * 1e12, 2),
        "spe_ps": round(last.mean() * 1e12, 3),
        "dj_ps": round(jitter * 1e12, 3),
        "spacing_ps": round(spacing * 1e12, 3),
        "vctrl_drift_mv": round(drift * 1e3, 3),
        "power_mw": round(power * 1e3, 3),
        "bw_mhz": round(bandwidth / 1e6, 2),
        "decay_per_cycle": round(decay, 4),
        "insertion_ps": round(insertion * 1e12, 2),
        "cycles_run": len(errors),
    }
    return figures, np.column_stack([ref_edges, errors, vctrl])


if __name__ == "__main__":
    main()
