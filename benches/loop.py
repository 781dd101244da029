# ------------------------------------------------------------------
# loop.py  Closed-loop lock run and its figures
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

import measure
import spicerun

# ---------------- preset per corner ----------------
# Band code and starting vctrl at 2 GHz. The start lies below the lock
# point, so the line begins slow and P4 about 40 ps late.
PRESET = {
    "tt": {"band": 3, "vctrl_start": 0.42},
    "ss": {"band": 0, "vctrl_start": 0.45},
    "ff": {"band": 7, "vctrl_start": 0.40},
}

F_REF = 2.0e9
CYCLES = 200
WINDOW = 64
ENABLE_CYCLES = 2

SIGNALS = ["v(ckp)", "v(xdll.ref_fb)", "v(xdll.vctrl)", "i(vdd_ip)"] + [f"v(p{k})" for k in range(8)]


def main():
    corner = spicerun.corner()
    preset = PRESET[corner["process"]]
    period = 1.0 / F_REF
    cycles = int(sys.argv[1]) if len(sys.argv) > 1 else CYCLES
    band = preset["band"]
    params = {
        "tper": f"{period:.6e}",
        "tstop": f"{cycles * period:.6e}",
        "tenable": f"{ENABLE_CYCLES * period:.6e}",
        "vctrl_start": preset["vctrl_start"],
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }
    deck = spicerun.compose(Path(__file__).with_suffix(".sp"), corner["header"], corner["netlist"],
                            includes=["spice/rxdll.sp"], params=params)
    log, cpu = spicerun.run(deck, corner["dir"], "loop")
    data = spicerun.read_wrdata(corner["dir"] / "loop.dat", SIGNALS)
    figures = evaluate(data, corner["vdd"], period)

    deck_lines = [l for l in deck.splitlines() if l[:1].lower() == "x"]
    figures["transistors"] = spicerun.count_transistors(
        [corner["netlist"], spicerun.ROOT / "spice/rxdll.sp", Path(__file__).with_suffix(".sp")],
        deck_lines)
    figures["cpu_s"] = round(cpu, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def evaluate(data, vdd, period):
    time = data["time"]
    half = vdd / 2

    # detector phase error, one value a reference cycle
    ref_edges = measure.crossings(time, data["v(xdll.ref_fb)"], half, "rise")
    fb_edges = measure.crossings(time, data["v(p4)"], half, "rise")
    errors = measure.pair_edges(ref_edges, fb_edges, period)
    last = measure.window(errors, WINDOW)

    # phases against the forwarded clock
    ck_edges = measure.crossings(time, data["v(ckp)"], half, "rise")
    phase_edges = [measure.crossings(time, data[f"v(p{k})"], half, "rise") for k in range(8)]
    start = ck_edges[-WINDOW - 1]
    recent = [edges[edges >= start] for edges in phase_edges]
    intervals = measure.phase_intervals(recent, period)
    spacing = np.abs(intervals.mean(axis=0) - period / 8).max()
    worst_interval = np.abs(intervals - period / 8).max()
    _, jitter = measure.phase_jitter(recent, ck_edges[ck_edges >= start], period)

    # power over the measuring window
    power = measure.average_power(time, data["i(vdd_ip)"], vdd, start, time[-1], convention="ngspice")

    # bandwidth from the decay of the phase error
    decay, _ = measure.fit_decay(errors[: len(errors) - WINDOW // 2])
    bandwidth = measure.bandwidth_3db(decay, 1.0 / period)

    # insertion delay from ckp to the phases, less k T/8
    insertion = []
    for k, edges in enumerate(recent):
        shifted = edges - k * period / 8
        nearest = ck_edges[np.abs(shifted[:, None] - ck_edges[None, :]).argmin(axis=1)]
        insertion.append(np.mean(shifted - nearest))

    locked = measure.settled(last, WINDOW, 2e-12, period / 16) and worst_interval < 0.25 * period / 8
    paired = measure.paired_reference(ref_edges, fb_edges, period)
    vctrl = np.interp(paired, time, data["v(xdll.vctrl)"])
    np.savetxt(Path(spicerun.corner()["dir"]) / "loop_trace.csv",
               np.column_stack([paired, errors, vctrl]), delimiter=",",
               header="ref_edge_s,phase_error_s,vctrl_v")
    return {
        "locked": int(locked),
        "spe_ps": round(last.mean() * 1e12, 3),
        "dj_ps": round(jitter * 1e12, 3),
        "spacing_ps": round(spacing * 1e12, 3),
        "power_mw": round(power * 1e3, 3),
        "bw_mhz": round(bandwidth / 1e6, 2),
        "insertion_ps": round(float(np.mean(insertion)) * 1e12, 2),
        "cycles_run": len(errors),
    }


if __name__ == "__main__":
    main()
