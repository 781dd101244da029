#!/usr/bin/env python3
# ------------------------------------------------------------------
# window.py  Band range and overlap inside the comparators' window
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import offsets  # noqa: E402
import spicerun as sr  # noqa: E402
import tune  # noqa: E402

DECK = Path(__file__).with_name("window_offset.sp")

# The comparators' offsets are drawn from the loop deck's paths, so seed N
# gives the window the same draw as the mismatch bench's closed loop.
SEEDS = tuple(range(1, 21))
SELECT = r"^n\.xdll\.xwin\."
RENAME = {"n.xwin.": "n.xdll.xwin."}
CELLS = ("vctrl_window",)
SPAN = 0.08          # V swept beyond each nominal edge
STEP = 0.2e-3        # V
SIGMAS = 3


# ---------------- comparator trips ----------------

def trip_point(sweep, volts, vdd, edge):
    """The one swept value at which a comparator output crosses vdd/2 in the given direction."""
    found = measure.crossings(sweep, volts, vdd / 2, edge)
    if found.size != 1:
        raise ValueError(f"{found.size} {edge} crossings where one was expected")
    return float(found[0])


def comparator_trips(env, seed, name):
    """vlo and vhi from the divider, and the trip offsets of below against
    vlo and of above against vhi (positive is a trip above the level), in
    volts, for one seed or none."""
    vdd = env["vdd"]
    vlo, vmid, vhi = tune.window(vdd)
    params = {"vmid": f"{vmid:.6f}", "vstart": f"{vlo - SPAN:.6f}",
              "vstop": f"{vhi + SPAN:.6f}", "vstep": f"{STEP:.6e}"}
    deck = sr.compose(DECK, env["header"], env["netlist"], params=params)
    deck = deck.replace("window_offset.dat", f"{name}.dat")
    if seed is not None:
        devices = sr.deck_device_paths(deck, [env["netlist"]])
        group = offsets.cell_devices(deck, [env["netlist"]], CELLS)
        deck = offsets.apply(deck, offsets.table(seed, devices, SELECT, RENAME, group), devices)
    workdir = Path(env["dir"]) / name
    _, cpu = sr.run(deck, workdir, name)
    data = sr.read_wrdata(workdir / f"{name}.dat", ["v(below)", "v(above)", "v(vlo)", "v(vhi)"])
    sweep = data["time"]
    level_low = float(np.mean(data["v(vlo)"]))
    level_high = float(np.mean(data["v(vhi)"]))
    below = trip_point(sweep, data["v(below)"], vdd, "fall") - level_low
    above = trip_point(sweep, data["v(above)"], vdd, "rise") - level_high
    return dict(vlo=level_low, vhi=level_high, below=below, above=above), cpu


def narrowed_window(vlo, vhi, below, above, below_sigma, above_sigma, sigmas=SIGMAS):
    """Window edges that the flags hold on a part whose comparators sit
    sigmas standard deviations inside their nominal trips."""
    values = [measure._number(n, v) for n, v in (("vlo", vlo), ("vhi", vhi), ("below", below),
                                                  ("above", above))]
    vlo, vhi, below, above = values
    for n, v in (("below_sigma", below_sigma), ("above_sigma", above_sigma)):
        if measure._number(n, v) < 0:
            raise ValueError(f"{n} is negative")
    low = vlo + below + sigmas * below_sigma
    high = vhi + above - sigmas * above_sigma
    if not low < high:
        raise ValueError(f"the narrowed window [{low:.4f}, {high:.4f}] V is empty")
    return low, high


def spread(values):
    """Sample standard deviation over seeds."""
    values = measure._series("values", values, 2)
    return float(np.std(values, ddof=1))


# ---------------- bands inside the window ----------------

def band_edges(env, low, high):
    """Each band's frequency at the two window edges, trims at mid-range."""
    vdd = env["vdd"]
    settings = [dict(band=b, vctrl=v, trim_r=vdd / 2) for b in range(tune.BANDS) for v in (low, high)]
    segments, data, cpu = tune.simulate(env, settings, "window_sweep")
    delay = tune.stage_delays(data, segments, vdd).reshape(tune.BANDS, 2)
    return 1e3 / (8 * delay[:, 0]), 1e3 / (8 * delay[:, 1]), cpu


def main():
    env = sr.corner()
    cpu = 0.0

    nominal, used = comparator_trips(env, None, "window_nominal")
    cpu += used
    below, above = [], []
    for seed in SEEDS:
        trips, used = comparator_trips(env, seed, f"window_{seed}")
        below.append(trips["below"])
        above.append(trips["above"])
        cpu += used
    pair = np.array(above) - np.array(below)

    low, high = narrowed_window(nominal["vlo"], nominal["vhi"], nominal["below"], nominal["above"],
                                spread(below), spread(above))
    f_low, f_high, used = band_edges(env, low, high)
    cpu += used

    figures = {
        "vlo_v": nominal["vlo"],
        "vhi_v": nominal["vhi"],
        "below_offset_mv": 1e3 * nominal["below"],
        "above_offset_mv": 1e3 * nominal["above"],
        "below_sigma_mv": 1e3 * spread(below),
        "above_sigma_mv": 1e3 * spread(above),
        "pair_sigma_mv": 1e3 * spread(pair),
        "window_low_v": low,
        "window_high_v": high,
        "narrowing_mv": 1e3 * ((nominal["vhi"] - nominal["vlo"]) - (high - low)),
        "f_low_ghz": f_low.min(),
        "f_high_ghz": f_high.max(),
        "overlap_pct": measure.least_overlap_pct(f_low, f_high),
        "transistors": sr.deck_transistors(DECK.read_text(), [env["netlist"]])
        + tune.transistor_count(env),
        "cpu_s": cpu,
    }
    rows = ["band,f_low_ghz,f_high_ghz"] + [f"{b},{lo:.4f},{hi:.4f}"
                                            for b, (lo, hi) in enumerate(zip(f_low, f_high))]
    (env["dir"] / "window_bands.csv").write_text("\n".join(rows) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimulationError, ValueError) as error:
        print(f"window: {error}", file=sys.stderr)
        sys.exit(1)
