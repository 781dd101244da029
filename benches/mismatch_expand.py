#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_expand.py  m=N devices against their expanded instances
# ------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import numpy as np

import line
import loop
import mismatch
import offsets
import spicerun

SEEDS = range(101, 106)
PERIOD = 1 / mismatch.F_REF
CYCLES = 2


def compare(compact, expanded):
    """RMS of each deck's eight interval errors and of their difference, and
    the largest difference, from two arrays of eight errors."""
    compact = np.asarray(compact, dtype=float)
    expanded = np.asarray(expanded, dtype=float)
    if compact.shape != (8,) or expanded.shape != (8,):
        raise ValueError(f"need eight interval errors each, got {compact.shape} and {expanded.shape}")
    if not (np.all(np.isfinite(compact)) and np.all(np.isfinite(expanded))):
        raise ValueError("interval errors hold non-finite values")
    rms = lambda values: float(np.sqrt(np.mean(values ** 2)))
    return {"compact_rms": rms(compact), "expanded_rms": rms(expanded),
            "difference_rms": rms(compact - expanded),
            "difference_max": float(np.abs(compact - expanded).max())}


def seed_spread(differences):
    """Mean over seeds of each interval's difference (m=N less expanded) and
    its sample sigma from seed to seed, from a seeds x 8 array."""
    differences = np.asarray(differences, dtype=float)
    if differences.ndim != 2 or differences.shape[1] != 8 or differences.shape[0] < 2:
        raise ValueError(f"need two or more seeds of eight differences, got shape {differences.shape}")
    if not np.all(np.isfinite(differences)):
        raise ValueError("differences hold non-finite values")
    return differences.mean(axis=0), differences.std(axis=0, ddof=1)


def main():
    env = spicerun.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    preset = loop.preset_at(env["process"], PERIOD)
    vctrl = preset["vctrl_start"] + mismatch.SEARCH_STEP

    # the same cells with every m=N device written out
    wide = dict(env)
    wide["netlist"] = env["dir"] / "cells_expanded.spice"
    wide["netlist"].write_text(offsets.expand(Path(env["netlist"]).read_text()))

    rows, differences = [], []
    for seed in SEEDS:
        short, _ = line.simulate(env, preset["band"], vctrl, PERIOD, CYCLES, seed=seed,
                                 name=f"compact{seed}", table=offsets.expanded_mean_table)
        full, _ = line.simulate(wide, preset["band"], vctrl, PERIOD, CYCLES, seed=seed, name=f"expanded{seed}")
        compact = line.interval_errors(short["intervals"], PERIOD)
        expanded = line.interval_errors(full["intervals"], PERIOD)
        figures = compare(compact, expanded)
        differences.append(compact - expanded)
        rows.append({"seed": seed, **{k: round(v * 1e12, 3) for k, v in figures.items()}})
        print(", ".join(f"{k} {v}" for k, v in rows[-1].items()))

    with (env["dir"] / "mismatch_expand.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    mean, sigma = seed_spread(differences)
    for k in range(8):
        print(f"difference_mean_p{k}_ps = {mean[k] * 1e12:.4g}")
        print(f"difference_sigma_p{k}_ps = {sigma[k] * 1e12:.4g}")
    print(f"systematic_max_ps = {np.abs(mean).max() * 1e12:.4g}")
    print(f"random_sigma_max_ps = {sigma.max() * 1e12:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"mismatch_expand: {error}", file=sys.stderr)
        sys.exit(1)
