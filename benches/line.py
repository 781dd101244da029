# ------------------------------------------------------------------
# line.py  Delay line run with vctrl and the trims held
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np

import measure
import offsets
import spicerun

DECK = Path(__file__).with_suffix(".sp")
INCLUDES = ["spice/rxdll.sp", spicerun.LANE_LOAD]
RENAME = {"n.xline.": "n.xdll.xline."}   # the line's devices draw as in the loop deck

# ---------------- run plan, in reference cycles ----------------
ENABLE_CYCLES = 1
SETTLE_CYCLES = 1
STEPS         = 200


def transistors(env):
    files = [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]
    return spicerun.deck_transistors(DECK.read_text(), files)


def simulate(env, band, vctrl, period, cycles, seed=None, select=None, name="line", table=offsets.table):
    """Intervals (cycles x 8) and detector errors (P4 - ref_fb) of the line
    held at vctrl, with the threshold offsets of seed on the devices that
    select matches (all of them when select is None, none when seed is None).
    table draws them, offsets.table unless given.
    """
    params = {
        "tper": f"{period:.6e}", "tlead": f"{period / 2:.6e}", "steps": STEPS,
        "tenable": f"{ENABLE_CYCLES * period:.6e}",
        "tstop": f"{(ENABLE_CYCLES + SETTLE_CYCLES + cycles + 1) * period:.6e}",
        "vctrl": f"{vctrl:.6f}",
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }
    text = spicerun.compose(DECK, env["header"], env["netlist"], includes=INCLUDES, params=params)
    text = text.replace("line.dat", f"{name}.dat")
    if seed is not None:
        files = [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]
        devices = spicerun.deck_device_paths(text, files)
        text = offsets.apply(text, table(seed, devices, select, RENAME), devices)
    _, cpu = spicerun.run(text, env["dir"], name)

    signals = ["v(ckp)", "v(ref_fb)"] + [f"v(p{k})" for k in range(8)]
    data = spicerun.read_wrdata(Path(env["dir"]) / f"{name}.dat", signals)
    return evaluate(data, env["vdd"], period, (ENABLE_CYCLES + SETTLE_CYCLES) * period), cpu


def evaluate(data, vdd, period, start):
    """Per-cycle intervals and detector errors from start on."""
    time, half = data["time"], vdd / 2
    edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    recent = [e[e >= start] for e in edges]
    intervals = measure.phase_intervals(recent, period)
    ref_edges, errors = measure.detector_errors(time, data["v(ref_fb)"], data["v(p4)"], half, period)
    return {"intervals": intervals, "errors": errors[ref_edges >= start]}


def interval_errors(intervals, period):
    """Mean error of each of the eight intervals against T/8 over the cycles."""
    intervals = np.asarray(intervals, dtype=float)
    if intervals.ndim != 2 or intervals.shape[1] != 8 or intervals.shape[0] < 1:
        raise ValueError(f"intervals must be cycles x 8, got shape {intervals.shape}")
    return intervals.mean(axis=0) - period / 8


def worst_error(intervals, period):
    """Largest |mean interval - T/8| over the eight intervals."""
    return float(np.abs(interval_errors(intervals, period)).max())
