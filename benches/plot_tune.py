#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_tune.py  Tuning curves of the delay line per band
# ------------------------------------------------------------------
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def load(path):
    curves = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            curves.setdefault(band, []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if not curves:
        raise SystemExit(f"plot_tune: no data in {path}")
    return curves


def main():
    if len(sys.argv) < 2:
        raise SystemExit("usage: plot_tune.py RUN_DIR/tune_data.csv [OUT.png]")
    source = Path(sys.argv[1])
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/tune_tt.png"
    curves = load(source)

    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([v for v, _ in points], [f for _, f in points], marker="o", markersize=3,
                  label=f"band {band}")

    # lock range of the specification
    axes.axhspan(1.6, 2.4, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("reference frequency (GHz)")
    axes.set_title("Delay line tuning, tt 0.70 V 25 C")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main()
