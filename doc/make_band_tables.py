#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_band_tables.py  Band and wire-load tables from a run
# ------------------------------------------------------------------
import csv
import sys
from pathlib import Path

CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")
WIRE_SUFFIX = "_wire_scale_2.0"
TARGETS = ("1g6", "2g0", "2g4")

# figure, label, limit, digits; the trim run is made at single wire load
# alone, so its figures have no doubled-wire column
WIRE_ROWS = (
    ("f_low_ghz",          "f_low_ghz (GHz)",         "at most 1.6", 3),
    ("f_high_ghz",         "f_high_ghz (GHz)",        "at least 2.4", 3),
    ("overlap_pct",        "overlap_pct (%)",         "at least 10", 1),
    ("kv_spread",          "kv_spread",               "", 3),
    ("preset_band_2g0",    "band at 2.0 GHz",         "", 0),
    ("preset_vctrl_2g0_v", "vctrl at 2.0 GHz (V)",    "", 3),
)


# ---------------- readers ----------------

def read_figures(folder):
    path = folder / "command.log"
    figures = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition(" = ")
        if sep and " " not in name.strip():
            figures[name.strip()] = float(value)
    for name in ("transistors", "cpu_s"):
        if name not in figures:
            raise ValueError(f"{path} has no {name} line, so the bench did not finish")
    return figures


def read_bands(folder):
    """Frequency at the two ends of each band's vctrl sweep."""
    sweep = {}
    with open(folder / "tune_data.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            band = int(row["band"])
            sweep.setdefault(band, []).append((float(row["vctrl_v"]), float(row["f_ghz"])))
    if not sweep:
        raise ValueError(f"{folder / 'tune_data.csv'} holds no rows")
    ends = {}
    for band, points in sorted(sweep.items()):
        points.sort()
        ends[band] = (points[0][0], points[0][1], points[-1][0], points[-1][1])
    return ends


def need(folder):
    if not folder.is_dir():
        raise ValueError(f"{folder} is missing")
    return folder


# ---------------- tables ----------------

def band_table(corner, ends):
    first = next(iter(ends.values()))
    lines = [f"### {corner}", "",
             f"The band ranges at {corner} with vctrl from {first[0]:.3f} V to {first[2]:.3f} V "
             "are given in the next table.", "",
             "| Band | f at vlo (GHz) | f at vhi (GHz) |",
             "|---:|---:|---:|"]
    for band, (_, f_low, _, f_high) in ends.items():
        lines.append(f"| {band} | {f_low:.3f} | {f_high:.3f} |")
    return lines + [""]


def preset_table(figures):
    lines = ["The band whose lock point lies nearest vmid, and vctrl at that point, are given "
             "for each target frequency in the next table.", "",
             "| Target (GHz) | " + " | ".join(CORNERS) + " |",
             "|---:|" + "---:|" * len(CORNERS)]
    for tag in TARGETS:
        cells = []
        for corner in CORNERS:
            band = figures[corner].get(f"preset_band_{tag}")
            vctrl = figures[corner].get(f"preset_vctrl_{tag}_v")
            cells.append("not reached" if band is None or vctrl is None
                         else f"band {band:.0f}, {vctrl:.3f} V")
        lines.append(f"| {tag.replace('g', '.')} | " + " | ".join(cells) + " |")
    return lines + [""]


def wire_table(corner, single, double):
    lines = [f"### {corner}", "",
             f"The figures at {corner} with the two wire loads are given in the next table.", "",
             "| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |",
             "|---|---|---:|---:|---:|"]
    for name, label, limit, digits in WIRE_ROWS:
        if name not in single or name not in double:
            lines.append(f"| {label} | {limit} | missing | missing | |")
            continue
        one, two = single[name], double[name]
        change = "none" if round(two - one, digits) == 0 else f"{two - one:+.{digits}f}"
        lines.append(f"| {label} | {limit} | {one:.{digits}f} | {two:.{digits}f} | {change} |")
    return lines + [""]


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_band_tables.py RUN_FOLDER (for example build/signoff/rxdll)")
    tune = need(Path(sys.argv[1]) / "spec" / "tune")

    single = {c: read_figures(need(tune / c)) for c in CORNERS}
    double = {c: read_figures(need(tune / (c + WIRE_SUFFIX))) for c in CORNERS}

    out = ["## 1 Lock range per band", ""]
    for corner in CORNERS:
        out += band_table(corner, read_bands(tune / corner))
    out += preset_table(single)

    out += ["## 2 Wire-load sensitivity", ""]
    for corner in CORNERS:
        out += wire_table(corner, single[corner], double[corner])

    print("\n".join(out).rstrip())


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError) as error:
        print(f"make_band_tables: {error}", file=sys.stderr)
        sys.exit(1)
