#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_seeds.py  Spread of the mismatch rows over many seeds
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import numpy as np

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
FIGURES = {"untrimmed_sigma_ps": "sigma", "spe_ps": "spe", "locked": "locked"}


def read_runs(folder, corner):
    """Figures of each seed from its command.log under a signoff sim folder,
    and the seeds whose run ended without them, with the run's last line."""
    folder = Path(folder)
    logs = sorted(folder.glob(f"{corner}_mismatch_seed_*/command.log"))
    if not logs:
        raise ValueError(f"no seed of {corner} under {folder}")
    found, failed = {}, {}
    for log in logs:
        match = re.fullmatch(rf"{re.escape(corner)}_mismatch_seed_(\d+)(?:\.0)?", log.parent.name)
        if not match:
            raise ValueError(f"unexpected run folder {log.parent.name}")
        seed = int(match.group(1))
        text = log.read_text()
        figures = {}
        for name, key in FIGURES.items():
            hit = re.search(rf"^{name} = (\S+)$", text, re.M)
            if hit:
                try:
                    figures[key] = float(hit.group(1))
                except ValueError:
                    raise ValueError(f"{log}: {name} is not a number ({hit.group(1)!r})") from None
        if len(figures) == len(FIGURES):
            found[seed] = figures
        elif not figures:
            lines = [line for line in text.splitlines() if line.strip()]
            failed[seed] = lines[-1] if lines else "empty log"
        else:
            raise ValueError(f"{log} holds only {sorted(figures)}")
    return found, failed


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
        found, failed = read_runs(folder / corner / "spec" / "mismatch", corner)
        figures = summary(found)
        figures["failed_seeds"] = len(failed)
        if names is None:
            names = list(figures)
            print("| Corner | " + " | ".join(names) + " |")
            print("|---|" + "---:|" * len(names))
        print(f"| {corner} | " + " | ".join(f"{figures[n]:.3g}" if isinstance(figures[n], float)
                                             else str(figures[n]) for n in names) + " |")
        for seed, reason in sorted(failed.items()):
            print(f"{corner} seed {seed}: {reason}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"mismatch_seeds: {error}", file=sys.stderr)
        sys.exit(1)
