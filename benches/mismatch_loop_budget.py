#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_loop_budget.py  Main loop's offsets under mismatch by group
# ------------------------------------------------------------------
import argparse
import ast
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import detector
import measure
import offsets
import spicerun
import window

PDK_MODELS = Path("/opt/pdk/asap7/models/ngspice")
OUT = spicerun.ROOT / "build/mismatch_loop_budget"
CELLS = ["pfd", "charge_pump", "bias", "phase_buffer", "sampler_load", "loop_filter",
         "vctrl_window", "phase_monitor"]

# name: model file, vdd, temp, passive spread
CORNERS = {
    "tt_0p70v_25c":   ("7nm_TT.pm", 0.700,   25, 1.00),
    "ss_0p665v_125c": ("7nm_SS.pm", 0.665,  125, 1.15),
    "ff_0p735v_m40c": ("7nm_FF.pm", 0.735,  -40, 0.85),
}
SEEDS   = tuple(range(1, 11))
PERIOD  = 500e-12
WORKERS = 2
VMID    = 0.47    # vctrl held at vmid, a fraction of vdd

# ---------------- device groups, in the IP's naming ----------------
PUMP = r"^n\.xdll\.xcp\."
GROUPS = {
    "replica":         PUMP + r"n[pn]_r(sr|sw|sk)\w*$",
    "servo":           PUMP + r"n[pn]_(st|sa|sb|sla|slb|slc|sld)\w*$",
    "sources, sinks":  PUMP + r"n[pn]_(sr|sk)\d*$",
    "steering":        PUMP + r"n[pn]_(u|d)[a-z]$|" + PUMP + r"n[pn]_sw\w*$",
    "dump buffer":     PUMP + r"n[pn]_b\w*$",
    "detector":        r"^n\.xdll\.xpfd\.",
    "bias mirrors":    r"^n\.xdll\.xbias\.|" + PUMP + r"n[pn]_(rf|cy|dd)\d+$|" + PUMP + r"n[pn]_(rf|cy|rd)$",
}

MONITOR_DECK = Path(__file__).with_name("monitor_offset.sp")
MONITOR_RENAME = {"n.xmon.": "n.xdll.xmon."}
MONITOR_OFFSETS = tuple(np.arange(-35, 36, 2) * 1e-12)
MONITOR_FIRST = 0.6e-9
EDGE = 20e-12
FAILED = "failed"


# ---------------- corners ----------------

def corner_env(name, spice=spicerun.ROOT / "spice"):
    model, vdd, temp, spread = CORNERS[name]
    workdir = OUT / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(f"* {name}\n.include {PDK_MODELS / model}\n.option seed=1\n.temp {temp}\n"
                      f".param vdd={vdd}\n.param cap_spread={spread}\n.param res_spread={spread}\n"
                      f".param wire_scale=1.0\n")
    netlist = workdir / "cells.spice"
    netlist.write_text("\n".join((Path(spice) / f"{cell}.sp").read_text() for cell in CELLS))
    return {"corner": name, "header": str(header), "netlist": str(netlist), "dir": workdir,
            "vdd": vdd, "temp": temp}


def _with_offsets(deck, env, seed, select, rename, cells, includes=()):
    if seed is None:
        return deck
    files = [env["netlist"]] + [spicerun.ROOT / inc for inc in includes]
    devices = spicerun.deck_device_paths(deck, files)
    group = offsets.cell_devices(deck, files, cells)
    return offsets.apply(deck, offsets.table(seed, devices, select, rename, group), devices)


# ---------------- window comparators ----------------

def window_offsets(env, seed, name):
    """Trip point of below against vlo and of above against vhi, in volts."""
    trips, cpu = window.comparator_trips(env, seed, name)
    return (trips["below"], trips["above"]), cpu


# ---------------- monitor samplers ----------------

def monitor_stimulus(vdd):
    def source(name, node, rises):
        points = [(0.0, 0.0)]
        for rise in rises:
            points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                       (rise + PERIOD / 2 - EDGE / 2, vdd), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
        body = " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)
        return f"{name} {node} 0 pwl({body})"

    refs = [MONITOR_FIRST + (k + 2) * PERIOD for k in range(len(MONITOR_OFFSETS))]
    lead = [MONITOR_FIRST + k * PERIOD for k in range(2)]
    lines = [source("vref_src", "ref_src", lead + refs),
             source("vp4_src", "p4_src", lead + [r + o for r, o in zip(refs, MONITOR_OFFSETS)])]
    for k in (1, 2, 3):
        lines.append(source(f"vp{k}_src", f"p{k}_src", [r - (4 - k) * PERIOD / 8 for r in lead + refs]))
    return "\n".join(lines) + "\n", refs[-1] + PERIOD


def flag_thresholds(offsets_s, early, inwin):
    """Early threshold and the inwin edges, each halfway between the two
    offsets around it. early must fall once and inwin rise once and fall
    once as p4 moves later."""
    offsets_s = measure._increasing("offsets", offsets_s, 3)
    early = measure._series("early", early, offsets_s.size)
    inwin = measure._series("inwin", inwin, offsets_s.size)
    if early.size != offsets_s.size or inwin.size != offsets_s.size:
        raise ValueError("one reading a p4 offset is needed")

    def steps(flags, direction):
        return np.flatnonzero(np.diff(flags) == direction)

    falls, rises, ends = steps(early, -1), steps(inwin, 1), steps(inwin, -1)
    if falls.size != 1 or steps(early, 1).size or rises.size != 1 or ends.size != 1 or ends[0] < rises[0]:
        raise ValueError(f"early read {early.astype(int).tolist()}, inwin {inwin.astype(int).tolist()}")
    middle = (offsets_s[:-1] + offsets_s[1:]) / 2
    return float(middle[falls[0]]), float(middle[rises[0]]), float(middle[ends[0]])


def monitor_thresholds(env, seed, name):
    """(early threshold, inwin low edge, inwin high edge) in seconds of p4 offset."""
    vdd = env["vdd"]
    workdir = Path(env["dir"]) / name
    workdir.mkdir(parents=True, exist_ok=True)
    text, stop = monitor_stimulus(vdd)
    stimulus_file = workdir / f"{name}_stimulus.sp"
    stimulus_file.write_text(text)
    includes = [spicerun.LANE_LOAD, stimulus_file]
    params = {"tstop": f"{stop:.6e}", "tmax": "2e-12"}
    deck = spicerun.compose(MONITOR_DECK, env["header"], env["netlist"], includes=includes, params=params)
    deck = deck.replace("monitor_offset.dat", f"{name}.dat")
    deck = _with_offsets(deck, env, seed, r"^n\.xdll\.xmon\.", MONITOR_RENAME, ("phase_monitor",), includes)
    _, cpu = spicerun.run(deck, workdir, name)
    data = spicerun.read_wrdata(workdir / f"{name}.dat", ["v(ref)", "v(early)", "v(inwin)", "v(harm)"])
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2, "rise")[2:]
    if ref.size != len(MONITOR_OFFSETS):
        raise ValueError(f"{ref.size} reference edges for {len(MONITOR_OFFSETS)} offsets")
    reads = {flag: [measure.logic_level(data["time"], data[f"v({flag})"], r + PERIOD / 2, vdd) for r in ref]
             for flag in ("early", "inwin", "harm")}
    if any(reads["harm"]):
        raise ValueError("harm read high on the correct pattern")
    return flag_thresholds(MONITOR_OFFSETS, reads["early"], reads["inwin"]), cpu


# ---------------- statistics ----------------

def sigma(values):
    """Sample standard deviation over seeds."""
    values = measure._series("values", values, 2)
    return float(np.std(values, ddof=1))


def lock_margin(window_low, window_high, systematic, spread, sampler):
    """Least margin of the lock window over the static phase error's
    systematic part, three sigma of its spread and three sigma of the
    samplers' edge offset, all in seconds."""
    for name, value in (("window_low", window_low), ("window_high", window_high)):
        measure._number(name, value)
    if not window_low < 0 < window_high:
        raise ValueError(f"the lock window [{window_low}, {window_high}] does not hold zero")
    need = 3 * measure._number("spread", spread) + 3 * measure._number("sampler", sampler)
    systematic = measure._number("systematic", systematic)
    return min(window_high - systematic, systematic - window_low) - need


# ---------------- plan ----------------

def jobs(corner, parts, spice, groups):
    env = corner_env(corner, spice)
    vctrl = VMID * env["vdd"]
    plan = []
    if "detector" in parts:
        plan.append((corner, "spe", "nominal", None,
                     lambda: detector.static_offset(env, None, vctrl, PERIOD, name="spe_nominal")))
        for group, pattern in [("all", None)] + [(g, GROUPS[g]) for g in groups]:
            tag = group.replace(", ", "_").replace(" ", "_")
            for seed in SEEDS:
                plan.append((corner, "spe", group, seed,
                             lambda s=seed, p=pattern, t=tag: detector.static_offset(
                                 env, s, vctrl, PERIOD, select=p, name=f"spe_{t}_{s}")))
    if "window" in parts:
        for seed in (None,) + SEEDS:
            plan.append((corner, "window", "all", seed,
                         lambda s=seed: window_offsets(env, s, f"window_{s}")))
    if "monitor" in parts:
        for seed in (None,) + SEEDS:
            plan.append((corner, "monitor", "all", seed,
                         lambda s=seed: monitor_thresholds(env, s, f"monitor_{s}")))
    return plan


def attempt(job):
    """A job's value and CPU seconds. A seed whose run finds no lock point or
    no clean threshold gives FAILED, which the table counts beside the sigma.
    A selection that draws no device or misses some stops the whole run,
    because every seed of it would run without its mismatch."""
    try:
        return job()
    except offsets.SelectionError:
        raise
    except (spicerun.SimulationError, ValueError) as error:
        print(f"failed: {error}", file=sys.stderr)
        return FAILED, 0.0


def read_log(text):
    """Job values from the lines that a run prints for each job."""
    results = {}
    pattern = re.compile(r"^(\S+) (spe|window|monitor) (.+) seed (\S+): (.+)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        corner, kind, group, seed, value = match.groups()
        if corner not in CORNERS:
            raise ValueError(f"unknown corner in {line!r}")
        try:
            value = FAILED if value == FAILED else ast.literal_eval(value)
        except (ValueError, SyntaxError):
            raise ValueError(f"garbled value in {line!r}") from None
        results[(corner, kind, group, None if seed == "None" else int(seed))] = value
    if not results:
        raise ValueError("no job lines in the log")
    return results


def revision(commit=None):
    if commit:
        return commit
    try:
        text = subprocess.run(["git", "-C", str(spicerun.ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(spicerun.ROOT), "status", "--porcelain", "spice"],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return text + ("+" if dirty else "")


def summarise(results, corners):
    broken = [key for key, value in results.items() if key[3] is None and value is FAILED]
    if broken:
        raise ValueError(f"runs without mismatch failed: {broken}")
    rows = []
    for corner in corners:
        def values(kind, group):
            return [v for (c, k, g, s), v in results.items() if c == corner and k == kind and g == group
                    and s is not None and v is not FAILED]

        def failures(kind, group):
            return sum(1 for (c, k, g, s), v in results.items() if c == corner and k == kind and g == group
                       and v is FAILED)

        nominal = results.get((corner, "spe", "nominal", None))
        if nominal is not None:
            rows.append((corner, "spe_nominal_ps", nominal * 1e12))
            for group in ["all"] + list(GROUPS):
                found = values("spe", group)
                if failures("spe", group):
                    rows.append((corner, f"spe_failed_seeds[{group}]", failures("spe", group)))
                if len(found) > 1:
                    rows.append((corner, f"spe_sigma_ps[{group}]", sigma(found) * 1e12))
                    rows.append((corner, f"spe_worst_ps[{group}]", max(found, key=abs) * 1e12))
        window = values("window", "all")
        if failures("window", "all"):
            rows.append((corner, "window_failed_seeds", failures("window", "all")))
        if len(window) > 1:
            below, above = np.array(window).T
            rows += [(corner, "below_sigma_mv", sigma(below) * 1e3),
                     (corner, "above_sigma_mv", sigma(above) * 1e3),
                     (corner, "pair_sigma_mv", sigma(above - below) * 1e3)]
            nominal_window = results.get((corner, "window", "all", None))
            if nominal_window not in (None, FAILED):
                rows += [(corner, "below_nominal_mv", nominal_window[0] * 1e3),
                         (corner, "above_nominal_mv", nominal_window[1] * 1e3)]
        monitor = values("monitor", "all")
        if failures("monitor", "all"):
            rows.append((corner, "monitor_failed_seeds", failures("monitor", "all")))
        if len(monitor) > 1:
            early, low, high = np.array(monitor).T
            rows += [(corner, "early_sigma_ps", sigma(early) * 1e12),
                     (corner, "inwin_low_sigma_ps", sigma(low) * 1e12),
                     (corner, "inwin_high_sigma_ps", sigma(high) * 1e12)]
            nominal_monitor = results.get((corner, "monitor", "all", None))
            if nominal_monitor not in (None, FAILED):
                rows += [(corner, "early_nominal_ps", nominal_monitor[0] * 1e12),
                         (corner, "inwin_low_nominal_ps", nominal_monitor[1] * 1e12),
                         (corner, "inwin_high_nominal_ps", nominal_monitor[2] * 1e12)]
                if nominal is not None and len(values("spe", "all")) > 1 and not failures("spe", "all"):
                    edge = max(sigma(low), sigma(high))
                    margin = lock_margin(nominal_monitor[1], nominal_monitor[2], nominal,
                                         sigma(values("spe", "all")), edge)
                    rows.append((corner, "lock_window_margin_ps", margin * 1e12))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--part", action="append", choices=["detector", "window", "monitor"])
    parser.add_argument("--out", default=str(OUT / "budget.txt"))
    parser.add_argument("--spice", default=str(spicerun.ROOT / "spice"),
                        help="cells to measure, spice/ unless an older revision is exported")
    parser.add_argument("--revision", help="the revision that --spice was exported from")
    parser.add_argument("--workers", type=int, default=WORKERS, help="ngspice runs at once")
    parser.add_argument("--groups", default=";".join(GROUPS),
                        help="device groups of the detector runs besides all, separated by semicolons")
    parser.add_argument("--summarise", nargs="+", metavar="LOG",
                        help="print the table from the job lines of earlier runs' logs, running nothing")
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    parts = args.part or ["detector", "window", "monitor"]
    groups = [g for g in args.groups.split(";") if g]
    unknown = [g for g in groups if g not in GROUPS]
    if unknown:
        raise ValueError(f"unknown groups {unknown}")
    if args.summarise:
        results = {}
        for log in args.summarise:
            results.update(read_log(Path(log).read_text()))
        found = [c for c in CORNERS if any(key[0] == c for key in results)]
        lines = [f"# revision {revision(args.revision)}, schematic, from {' '.join(args.summarise)}"]
        lines += [f"{corner} {name} = {value:.3f}" for corner, name, value in summarise(results, found)]
        print("\n".join(lines))
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        Path(args.out).write_text("\n".join(lines) + "\n")
        return

    rev = revision(args.revision)
    plan = [job for corner in corners for job in jobs(corner, parts, args.spice, groups)]
    results, cpu = {}, 0.0
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        futures = [(key[:4], pool.submit(attempt, key[4])) for key in plan]
        for key, future in futures:
            value, spent = future.result()
            results[key] = value
            cpu += spent
            print(f"{key[0]} {key[1]} {key[2]} seed {key[3]}: {value}", file=sys.stderr)

    lines = [f"# revision {rev}, schematic, seeds {SEEDS[0]} to {SEEDS[-1]}, vctrl at vmid, "
             f"{PERIOD * 1e12:.0f} ps"]
    for corner, name, value in summarise(results, corners):
        lines.append(f"{corner} {name} = {value:.3f}")
    lines.append(f"cpu_s = {cpu:.0f}")
    text = "\n".join(lines) + "\n"
    print(text, end="")
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"mismatch budget failed: {error}", file=sys.stderr)
        sys.exit(1)
