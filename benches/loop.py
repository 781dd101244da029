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
# point, so the line begins slow and P4 late (43 ps at tt and ss, 96 ps at ff).
PRESET = {
    "tt": {"band": 3, "vctrl_start": 0.321},
    "ss": {"band": 1, "vctrl_start": 0.298},
    "ff": {"band": 6, "vctrl_start": 0.301},
}

F_REF = 2.0e9
CYCLES = 126
WINDOW = 64
ENABLE_CYCLES = 8
DECAY_FLOOR = 2e-12

SIGNALS = ["v(ckp)", "v(xdll.ref_fb)", "v(xdll.vctrl)", "i(vdd_ip)"] + [f"v(p{k})" for k in range(8)]


def main():
    corner = spicerun.corner()
    period = 1.0 / F_REF
    cycles = int(sys.argv[1]) if len(sys.argv) > 1 else CYCLES
    params = deck_params(corner["process"], period, ENABLE_CYCLES * period, cycles * period)
    deck = spicerun.compose(Path(__file__).with_suffix(".sp"), corner["header"], corner["netlist"],
                            includes=["spice/rxdll.sp"], params=params)
    log, cpu = spicerun.run(deck, corner["dir"], "loop")
    data = spicerun.read_wrdata(corner["dir"] / "loop.dat", SIGNALS)
    figures = evaluate(data, corner["vdd"], period, corner["dir"])
    figures["transistors"] = transistors(deck, corner)
    figures["cpu_s"] = round(cpu, 1)
    for name, value in figures.items():
        print(f"{name} = {value}")


def deck_params(process, period, enable, stop, steps=200):
    preset = PRESET[process]
    band = preset["band"]
    return {
        "tper": f"{period:.6e}",
        "steps": steps,
        "tstop": f"{stop:.6e}",
        "tenable": f"{enable:.6e}",
        "vctrl_start": preset["vctrl_start"],
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }


def transistors(deck, corner):
    instances, depth = [], 0
    for line in deck.splitlines():
        key = line.split()[0].lower() if line.strip() else ""
        depth += (key == ".subckt") - (key == ".ends")
        if depth == 0 and key != ".ends":
            instances.append(line)
    files = [corner["netlist"], spicerun.ROOT / "spice/rxdll.sp", Path(__file__).with_suffix(".sp")]
    return spicerun.count_transistors(files, instances)


def evaluate(data, vdd, period, run_dir):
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
    spacing = measure.mean_spacing_error(intervals, period)
    worst_interval = measure.spacing_error(intervals, period)
    _, jitter = measure.phase_jitter(recent, ck_edges[ck_edges >= start], period)

    # power over the measuring window
    power = measure.average_power(time, data["i(vdd_ip)"], vdd, start, time[-1], convention="ngspice")

    # bandwidth from the decay per cycle while the error is well above ripple
    decay = measure.decay_ratio(errors, DECAY_FLOOR)
    bandwidth = measure.bandwidth_3db(decay, 1.0 / period)

    # insertion delay from ckp to the phases, less k T/8
    insertion = measure.insertion_delay(recent, ck_edges, period)

    locked = measure.settled(last, WINDOW, 2e-12, period / 16) and worst_interval < 0.25 * period / 8
    paired = measure.paired_reference(ref_edges, fb_edges, period)
    vctrl = np.interp(paired, time, data["v(xdll.vctrl)"])
    np.savetxt(Path(run_dir) / "loop_trace.csv",
               np.column_stack([paired, errors, vctrl]), delimiter=",",
               header="ref_edge_s,phase_error_s,vctrl_v")
    return {
        "locked": int(locked),
        "spe_ps": round(last.mean() * 1e12, 3),
        "dj_ps": round(jitter * 1e12, 3),
        "spacing_ps": round(spacing * 1e12, 3),
        "power_mw": round(power * 1e3, 3),
        "bw_mhz": round(bandwidth / 1e6, 2),
        "decay_per_cycle": round(decay, 4),
        "insertion_ps": round(insertion * 1e12, 2),
        "cycles_run": len(errors),
    }


if __name__ == "__main__":
    main()
