#!/usr/bin/env python3
# ------------------------------------------------------------------
# plot_phase_noise.py  Estimated phase noise of P4 by source
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelfit  # noqa: E402

LABELS = {
    "up_direct": "pull-up, own edge path",
    "up_cross": "pull-up, complementary path",
    "down_direct": "pull-down, own edge path",
    "down_cross": "pull-down, complementary path",
    "line_total": "line, open loop",
    "after_loop": "line, after the loop",
}


def load(path):
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# carrier_hz "):
        raise SystemExit(f"plot_phase_noise: {path} has no carrier line and data")
    carrier = float(lines[0].split()[2])
    names = lines[1].split(",")
    data = np.loadtxt(lines[2:], delimiter=",", ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency_hz":
        raise SystemExit(f"plot_phase_noise: {path} is garbled")
    return carrier, {name: data[:, k] for k, name in enumerate(names)}


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_phase_noise.py jitter_sources.csv CORNER OUT.png")
    carrier, columns = load(sys.argv[1])
    freq = columns.pop("frequency_hz")
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for name, psd in columns.items():
        style = "-" if name in ("line_total", "after_loop") else "--"
        width = 2.0 if name == "after_loop" else 1.2
        axes.semilogx(freq, modelfit.phase_noise_dbc(psd, carrier), style, linewidth=width,
                      label=LABELS.get(name, name))
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"P4 phase noise by source, {sys.argv[2]}, {carrier / 1e9:.1f} GHz\n"
                   "estimate from kicks and .noise, benches/plot_phase_noise.py", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[3])


if __name__ == "__main__":
    main()
