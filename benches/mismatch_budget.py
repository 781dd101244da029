#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_budget.py  Line interval error by device group
# ------------------------------------------------------------------
import argparse
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import line  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402

# ---------------- run plan ----------------
PERIOD = 500e-12     # 2 GHz, the loop bench's reference
CYCLES = 2           # measured cycles a run, after the line deck's settling
SEEDS  = (1, 2, 3)

# ---------------- device groups ----------------
# Patterns on the loop deck's paths. Every device of rxdll_line must fall in
# exactly one group, so a renamed device can't drop out of the table.
LINE  = r"^n\.xdll\.xline\."
STAGE = LINE + r"xs\d\."
GROUPS = {
    "replica":   STAGE + r"nr",
    "starvers":  STAGE + r"n(ps|ns)_",
    "switches":  STAGE + r"n(pi|ni)_",
    "keepers":   STAGE + r"nk",
    "floor":     STAGE + r"nnx_",
    "trims":     STAGE + r"nt[rf]_",
    "bands":     STAGE + r"nb\d_",
    "buffers":   LINE + r"xpb[0-7]\.",
    "dummies":   LINE + r"xdm4",
    "reference": LINE + r"xpb[rd]\.",
    "ckin_buf":  LINE + r"xin\.",
    "lane":      r"^n\.xl\d\.|" + LINE + r"xsr\d*\.",
}
ALL = "all"

# ---------------- re-lock plan ----------------
LOCK_TOLERANCE = 0.05e-12   # detector error taken as locked
LOCK_TRIES     = 6
START_STEP     = 0.020      # second nominal point above the preset start, V


# ---------------- arithmetic ----------------

def _finite(name, values, shape=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if shape is not None and array.shape != shape:
        raise ValueError(f"{name} has shape {array.shape}, expected {shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def secant_step(first, second):
    """vctrl where the line through two (vctrl, detector error) points crosses zero."""
    (v1, e1), (v2, e2) = _finite("first", first, (2,)), _finite("second", second, (2,))
    if e1 == e2:
        raise ValueError(f"equal detector errors {e1} at {v1} and {v2}, no slope")
    return float(v2 - e2 * (v2 - v1) / (e2 - e1))


def relock(first, second):
    """Interval errors and vctrl at zero detector error, linear between two runs.

    Each run is (vctrl, mean detector error, interval errors of the eight
    intervals). The zero may lie outside the two runs.
    """
    runs = []
    for name, run in (("first", first), ("second", second)):
        if run is None or len(run) != 3:
            raise ValueError(f"{name} run must be (vctrl, error, intervals)")
        runs.append((_finite(f"{name} vctrl", run[0], ()), _finite(f"{name} error", run[1], ()),
                     _finite(f"{name} intervals", run[2], (8,))))
    (v1, e1, i1), (v2, e2, i2) = runs
    vlock = secant_step((v1, e1), (v2, e2))
    weight = float(e1 / (e1 - e2))
    return vlock, i1 + weight * (i2 - i1)


def interval_sigma(errors):
    """RMS of interval errors over every seed and interval (seeds x 8)."""
    errors = _finite("interval errors", errors)
    if errors.ndim != 2 or errors.shape[1] != 8 or errors.shape[0] < 1:
        raise ValueError(f"interval errors must be seeds x 8, got shape {errors.shape}")
    return float(np.sqrt(np.mean(errors ** 2)))


def root_sum_square(values):
    values = _finite("values", values)
    if values.ndim != 1 or values.size < 1:
        raise ValueError("root_sum_square needs a list of numbers")
    return float(np.sqrt(np.sum(values ** 2)))


def assign_groups(paths, groups, scope):
    """Group name of every path inside scope; a path in no group or in two fails."""
    patterns = {name: re.compile(pattern) for name, pattern in groups.items()}
    inside = re.compile(scope)
    found = {name: [] for name in groups}
    for path in paths:
        hits = [name for name, pattern in patterns.items() if pattern.search(path)]
        if len(hits) > 1:
            raise ValueError(f"{path} falls in groups {', '.join(hits)}")
        if hits:
            found[hits[0]].append(path)
        elif inside.search(path):
            raise ValueError(f"{path} falls in no group")
    empty = [name for name, members in found.items() if not members]
    if empty:
        raise ValueError(f"no device in group {', '.join(empty)}")
    return found


# ---------------- corner setup ----------------

def read_vdd(header_text):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([\d.eE+-]+)", header_text, re.M | re.I)
    if not match:
        raise ValueError("the header sets no vdd")
    return float(match.group(1))


def cells_file(run_cells, project_cells):
    """The kit's cells from a signoff run's cells file, then the project's own cells as they are now."""
    names = {Path(p).stem.lower() for p in project_cells}
    kept, skip = [], False
    for raw in run_cells.splitlines():
        words = raw.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise ValueError("a .subckt line without a name in the run's cells")
            skip = words[1].lower() in names
        if not skip:
            kept.append(raw)
        if words and words[0].lower() == ".ends":
            skip = False
    return "\n".join(kept + [Path(p).read_text() for p in project_cells]) + "\n"


def corner_env(name, source, out):
    source, out = Path(source).resolve(), Path(out).resolve() / name
    header = source / "header.spice"
    cells = source / "cells.spice"
    for path in (header, cells):
        if not path.exists():
            raise spicerun.SimulationError(f"no {path}")
    out.mkdir(parents=True, exist_ok=True)
    project = sorted(p for p in (spicerun.ROOT / "spice").glob("*.sp") if p.name != "rxdll.sp")
    netlist = out / "cells.spice"
    netlist.write_text(cells_file(cells.read_text(), project))
    return {"header": header.resolve(), "netlist": netlist, "dir": out,
            "vdd": read_vdd(header.read_text()), "process": name.split("_")[0]}


# ---------------- runs ----------------

def measure_at(env, band, vctrl, seed, select, name):
    result, _ = line.simulate(env, band, vctrl, PERIOD, CYCLES, seed=seed, select=select, name=name)
    errors = line.interval_errors(result["intervals"], PERIOD)
    if len(result["errors"]) < CYCLES:
        raise spicerun.SimulationError(f"{name}: {len(result['errors'])} detector edges")
    return vctrl, float(np.mean(result["errors"])), errors


def nominal_lock(env, band, start):
    """Secant search for the nominal line's zero detector error, bounded by count."""
    runs = [measure_at(env, band, vctrl, None, None, f"nominal_{index}")
            for index, vctrl in enumerate((start, start + START_STEP))]
    for index in range(2, LOCK_TRIES):
        if abs(runs[-1][1]) <= LOCK_TOLERANCE:
            break
        vctrl = secant_step(runs[-2][:2], runs[-1][:2])
        runs.append(measure_at(env, band, vctrl, None, None, f"nominal_{index}"))
    else:
        raise spicerun.SimulationError(f"nominal line not locked in {LOCK_TRIES} runs")
    slope = (runs[-1][1] - runs[-2][1]) / (runs[-1][0] - runs[-2][0])
    return runs[-1], slope


def mismatched(env, band, nominal, slope, seed, group, select):
    """Interval errors of one seed's line re-locked: a run at the nominal lock,
    a second where the nominal slope puts zero, and the line between them."""
    first = measure_at(env, band, nominal[0], seed, select, f"{group}_{seed}_a")
    if abs(first[1]) <= LOCK_TOLERANCE:
        return first[0], first[2]
    second = measure_at(env, band, first[0] - first[1] / slope, seed, select, f"{group}_{seed}_b")
    return relock(first, second)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def budget(env, jobs, only=None, seeds=SEEDS):
    band = loop.PRESET[(env["process"], 2.0)]["band"]
    start = loop.PRESET[(env["process"], 2.0)]["vctrl_start"]
    before = children_cpu()
    nominal, slope = nominal_lock(env, band, start)

    text = spicerun.compose(line.DECK, env["header"], env["netlist"], includes=line.INCLUDES)
    files = [env["netlist"]] + [spicerun.ROOT / inc for inc in line.INCLUDES]
    paths = []
    for path, _ in spicerun.deck_device_paths(text, files):
        for deck_prefix, ip_prefix in line.RENAME.items():
            if path.startswith(deck_prefix):
                path = ip_prefix + path[len(deck_prefix):]
        paths.append(path)
    assign_groups(paths, GROUPS, LINE)

    selects = dict(GROUPS, **{ALL: LINE})
    if only:
        unknown = set(only) - set(selects)
        if unknown:
            raise ValueError(f"unknown group {', '.join(sorted(unknown))}")
        selects = {name: pattern for name, pattern in selects.items() if name in only}
    tasks = [(group, seed) for group in selects for seed in seeds]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {task: pool.submit(mismatched, env, band, nominal, slope, task[1], task[0], selects[task[0]])
                   for task in tasks}
        results = {task: future.result() for task, future in futures.items()}

    rows = []
    for group in selects:
        locked = [results[(group, seed)] for seed in seeds]
        deviations = np.array([errors - nominal[2] for _, errors in locked])
        shifts = [vlock - nominal[0] for vlock, _ in locked]
        rows.append({"group": group, "sigma_ps": interval_sigma(deviations) * 1e12,
                     "vctrl_shift_mv": float(np.sqrt(np.mean(np.square(shifts)))) * 1e3})
    summary = {"band": band, "vctrl_lock_v": nominal[0], "detector_slope_ps_per_mv": slope * 1e9,
               "systematic_ps": interval_sigma([nominal[2]]) * 1e12}
    groups = [row["sigma_ps"] for row in rows if row["group"] != ALL]
    if groups:
        summary["groups_rss_ps"] = root_sum_square(groups)
    summary["cpu_s"] = children_cpu() - before
    return rows, summary


# ---------------- report ----------------

def main():
    parser = argparse.ArgumentParser(description="Line interval error by device group")
    parser.add_argument("--corner", action="append", required=True, metavar="NAME=DIR",
                        help="corner name and the signoff run directory holding header.spice and cells.spice")
    parser.add_argument("--out", default="build/mismatch_budget")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--groups", help="comma-separated groups to run instead of all of them")
    parser.add_argument("--seeds", help="comma-separated seeds instead of 1,2,3")
    args = parser.parse_args()

    out = Path(args.out)
    lines = ["corner,group,sigma_ps,vctrl_shift_mv"]
    for item in args.corner:
        if "=" not in item:
            raise ValueError(f"--corner takes NAME=DIR, got {item!r}")
        name, source = item.split("=", 1)
        env = corner_env(name, source, out)
        seeds = tuple(int(seed) for seed in args.seeds.split(",")) if args.seeds else SEEDS
        rows, summary = budget(env, args.jobs, args.groups.split(",") if args.groups else None, seeds)

        print(f"---------------- {name} ----------------")
        for key, value in summary.items():
            print(f"{name}.{key} = {value:.6g}")
        table = [f"{name},{row['group']},{row['sigma_ps']:.4f},{row['vctrl_shift_mv']:.3f}" for row in rows]
        table.append(f"{name},systematic,{summary['systematic_ps']:.4f},0")
        for row in rows:
            print(f"{name}.{row['group']}_sigma_ps = {row['sigma_ps']:.4g}")
        (env["dir"] / "mismatch_budget.csv").write_text("\n".join(lines[:1] + table) + "\n")
        lines += table
    (out / "mismatch_budget.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"mismatch_budget: {error}", file=sys.stderr)
        sys.exit(1)
