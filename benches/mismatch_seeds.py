#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_seeds.py  Spread of the mismatch rows over many seeds
# ------------------------------------------------------------------
import csv
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
ROWS = {"mismatch_untrimmed_sigma": "sigma", "mismatch_static_phase_error": "spe",
        "mismatch_lock": "locked"}


def read_values(path, corner):
    """Figures of the three mismatch rows by seed, from a signoff values.csv."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"no values file {path}")
    found = {}
    with path.open(newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") not in ROWS:
                continue
            match = re.fullmatch(rf"{re.escape(corner)} mismatch_seed=(\d+)(?:\.0)?", row.get("where", ""))
            if not match:
                raise ValueError(f"{path}: unexpected place {row.get('where')!r} for {row['row']}")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: {row['row']} has no number ({row.get('value')!r})") from None
            found.setdefault(int(match.group(1)), {})[ROWS[row["row"]]] = value
    if not found:
        raise ValueError(f"{path} holds no mismatch row at {corner}")
    short = [seed for seed, figures in found.items() if len(figures) != len(ROWS)]
    if short:
        raise ValueError(f"{path}: seeds {short} lack a figure")
    return found


def summary(by_seed):
    """Pooled interval sigma (RMS of the seeds' sigmas), the static phase
    error's mean, sigma and worst, and the seeds that hold lock."""
    seeds = sorted(by_seed)
    if len(seeds) < 2:
        raise ValueError("a spread needs at least two seeds")
    sigma = np.array([by_seed[s]["sigma"] for s in seeds])
    spe = np.array([by_seed[s]["spe"] for s in seeds])
    locked = np.array([by_seed[s]["locked"] for s in seeds])
    return {
        "seeds": len(seeds),
        "untrimmed_sigma_ps": float(np.sqrt(np.mean(sigma ** 2))),
        "untrimmed_worst_seed_ps": float(sigma.max()),
        "spe_mean_ps": float(spe.mean()),
        "spe_sigma_ps": float(spe.std(ddof=1)),
        "spe_worst_ps": float(spe[np.argmax(np.abs(spe))]),
        "spe_outside_8ps": int(np.sum(np.abs(spe) > 8.0)),
        "locked_seeds": int(np.sum(locked >= 1)),
    }


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: mismatch_seeds.py RUN_FOLDER [CORNER ...] (for example build/mismatch-seeds)")
    folder = Path(sys.argv[1])
    names = None
    for corner in sys.argv[2:] or CORNERS:
        figures = summary(read_values(folder / corner / "spec" / "values.csv", corner))
        if names is None:
            names = list(figures)
            print("| Corner | " + " | ".join(names) + " |")
            print("|---|" + "---:|" * len(names))
        print(f"| {corner} | " + " | ".join(f"{figures[n]:.3g}" if isinstance(figures[n], float)
                                             else str(figures[n]) for n in names) + " |")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"mismatch_seeds: {error}", file=sys.stderr)
        sys.exit(1)
