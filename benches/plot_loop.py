# ------------------------------------------------------------------
# plot_loop.py  Lock transient plot from a loop run
# ------------------------------------------------------------------
# Generator of doc/lock_tt.png: python3 benches/plot_loop.py RUN_DIR OUT.png
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(run_dir, out):
    trace = np.loadtxt(Path(run_dir) / "loop_trace.csv", delimiter=",", ndmin=2)
    time_ns = trace[:, 0] * 1e9
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=90)
    top.plot(time_ns, trace[:, 2] * 1e3, color="tab:blue")
    top.set_ylabel("vctrl (mV)")
    bottom.plot(time_ns, trace[:, 1] * 1e12, ".", markersize=2, color="tab:red")
    bottom.axhline(0, color="gray", linewidth=0.5)
    bottom.set_ylabel("phase error (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title("Lock transient, schematic, tt 0.70 V 25 C, 2 GHz")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
