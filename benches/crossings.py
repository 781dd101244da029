#!/usr/bin/env python3
# ------------------------------------------------------------------
# crossings.py  Shortest benches at the corner crossings
# ------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("crossings/rxdll_crossings.toml")
OUT = Path("build/crossings")
BENCHES = ("tune", "pump", "clocks", "eqcheck")
WIRE = "wire_scale=1.0"
SLOTS = 2

# eqcheck runs its two decks side by side, so it takes both slots
WEIGHT = {"eqcheck": 2}


class CrossingError(RuntimeError):
    pass


# ---------------- configuration ----------------

def load_config(path, root=ROOT, seen=None):
    """Corners and rows of a configuration and every file it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    full = (root / path).resolve()
    if full in seen:
        raise CrossingError(f"{path} is included twice")
    seen.add(full)
    if not full.exists():
        raise CrossingError(f"no configuration {path}")
    try:
        data = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CrossingError(f"{path}: {error}") from error

    own = [corner["name"] for corner in data.get("corner", [])]
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more = load_config(name, root, seen)
        corners += more["corners"]
        rows += more["rows"]
    return {"corners": corners, "rows": rows, "own": own}


def crossing_corners(config):
    """Corners that the top configuration adds to the ones it includes."""
    names = config["own"]
    if not names:
        raise CrossingError("the configuration sets no crossing corner")
    return names


def bench_rows(config, bench):
    """Rows held on a bench's figures, less those that set their own parameters.

    The crossings keep the wire load at 1.0, so a row with 'at' (the doubled
    wire load) would be judged on the wrong run and is left out.
    """
    rows = [row for row in config["rows"]
            if row["figure"].split(".")[0] == bench and "at" not in row]
    if not rows:
        raise CrossingError(f"no row is held on bench {bench}")
    abouts = [row["about"] for row in rows]
    if len(set(abouts)) != len(abouts):
        raise CrossingError(f"two rows of bench {bench} share a description")
    return rows


# ---------------- signoff's output ----------------

def read_table(path):
    """Rows of the table.md that signoff sim leaves, as dicts keyed by its header."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"no table {path}")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or not lines[0].startswith("|"):
        raise CrossingError(f"{path} holds no table")
    header = _cells(lines[0])
    for name in ("Row", "Limit", "Worst", "Unit", "Where", "Status"):
        if name not in header:
            raise CrossingError(f"{path} has no column {name}")
    if set(lines[1]) - set("|-: "):
        raise CrossingError(f"{path} has no rule under its header")

    table = []
    for line in lines[2:]:
        cells = _cells(line)
        if len(cells) != len(header):
            raise CrossingError(f"{path}: {len(cells)} cells where {len(header)} were expected")
        table.append(dict(zip(header, cells)))
    return table


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise CrossingError(f"not a table line: {line[:60]}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_figures(path):
    """Figures a bench printed as name = number."""
    path = Path(path)
    if not path.exists():
        raise CrossingError(f"no bench log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, sign, value = line.partition("=")
        if not sign:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    if not figures:
        raise CrossingError(f"{path} holds no figure")
    return figures


def judged(table, rows, corner):
    """Signoff's verdict on each row of one bench at one crossing."""
    by_about = {entry["Row"]: entry for entry in table}
    results = []
    for row in rows:
        entry = by_about.get(row["about"])
        if entry is None:
            raise CrossingError(f"signoff's table has no row {row['name']}")
        status = entry["Status"]
        simulated = not status.startswith("not measured")
        if simulated and entry["Where"] != f"{corner} {WIRE}":
            raise CrossingError(f"row {row['name']} was judged at {entry['Where']}, not {corner}")
        results.append({"name": row["name"], "figure": row["figure"], "about": row["about"],
                        "limit": entry["Limit"], "value": entry["Worst"], "unit": entry["Unit"],
                        "status": status, "simulated": simulated})
    return results


# ---------------- runs ----------------

def run_dir(out, corner, bench):
    return Path(out) / corner / bench


def command(config, corner, bench, out):
    return ["signoff", "sim", str(config), bench, "--corner", corner, "-j", "1",
            "--at", WIRE, "--out", str(run_dir(out, corner, bench))]


def schedule(jobs, slots=SLOTS):
    """Order of launch for (corner, bench) jobs, the heaviest first, within the slots."""
    for corner, bench in jobs:
        if WEIGHT.get(bench, 1) > slots:
            raise CrossingError(f"bench {bench} needs more than {slots} slots")
    return sorted(jobs, key=lambda job: -WEIGHT.get(job[1], 1))


def run_all(jobs, config, out, slots=SLOTS):
    """Run every job under signoff sim, at most 'slots' simulators at once."""
    pending, running, done = schedule(jobs, slots), {}, {}
    while pending or running:
        free = slots - sum(WEIGHT.get(bench, 1) for _, bench in running.values())
        for job in list(pending):
            if WEIGHT.get(job[1], 1) <= free:
                pending.remove(job)
                free -= WEIGHT.get(job[1], 1)
                corner, bench = job
                log = Path(out) / corner / f"{bench}.log"
                log.parent.mkdir(parents=True, exist_ok=True)
                with log.open("w") as handle:
                    process = subprocess.Popen(command(config, corner, bench, out), cwd=ROOT,
                                               stdout=handle, stderr=subprocess.STDOUT)
                running[process.pid] = job
                print(f"started {bench} at {corner}", flush=True)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        job = running.pop(pid)
        cpu = usage.ru_utime + usage.ru_stime
        done[job] = {"returncode": os.waitstatus_to_exitcode(status), "cpu_s": round(cpu, 1)}
        print(f"ended {job[1]} at {job[0]}: exit {done[job]['returncode']}, {cpu:.0f} CPU s",
              flush=True)
    return done


# ---------------- summary ----------------

def revision(root=ROOT):
    """Short hash of HEAD, marked when the design or its benches differ from it."""
    def git(*words):
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise CrossingError(f"git {words[0]} failed: {done.stderr.strip()}")
        return done.stdout.strip()

    head = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "spice", "benches", "signoff", "crossings")
    return f"{head} with local changes" if changed else head


def collect(config, corner, bench, out, returncode):
    """Rows and outcome of one run; a run that simulated nothing is a failure."""
    folder = run_dir(out, corner, bench) / "spec"
    rows = bench_rows(config, bench)
    if returncode not in (0, 1):
        raise CrossingError(f"signoff sim exited with {returncode} on {bench} at {corner}")
    results = judged(read_table(folder / "table.md"), rows, corner)
    missing = [item["name"] for item in results if not item["simulated"]]
    if missing:
        raise CrossingError(f"{bench} at {corner} did not simulate: rows {', '.join(missing)} "
                            "not measured")
    log = folder / bench / f"{corner}_{WIRE.replace('=', '_')}" / "command.log"
    return results, read_figures(log)


def summary_lines(corner, bench, results, figures, cpu):
    lines = [f"### {bench} at {corner}", "",
             "| Row | Figure | Value | Unit | Limit | Status |",
             "|---|---|---|---|---|---|"]
    for item in results:
        lines.append(f"| {item['name']} | {item['figure']} | {item['value']} | {item['unit']} "
                     f"| {item['limit']} | {item['status']} |")
    printed = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
    lines += ["", f"Printed: {printed}", "", f"CPU time of the run: {cpu} s", ""]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the shortest benches at the corner crossings.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--corner", action="append", help="one crossing only (repeatable)")
    parser.add_argument("--bench", action="append", choices=BENCHES, help="one bench only")
    parser.add_argument("--summary-only", action="store_true",
                        help="read the runs already in the out folder")
    args = parser.parse_args(argv)

    config = load_config(args.config)
    corners = args.corner or crossing_corners(config)
    unknown = set(corners) - {corner["name"] for corner in config["corners"]}
    if unknown:
        raise CrossingError(f"unknown corner {', '.join(sorted(unknown))}")
    jobs = [(corner, bench) for corner in corners for bench in args.bench or BENCHES]

    out = ROOT / args.out
    stamp = out / "revision.txt"
    if args.summary_only:
        if not stamp.exists():
            raise CrossingError(f"no {stamp.name} in {args.out}")
        made_at = stamp.read_text().strip()
        runs = {}
        for job in jobs:
            log = out / job[0] / f"{job[1]}.rc"
            if not log.exists():
                raise CrossingError(f"no record of {job[1]} at {job[0]}")
            code, cpu = log.read_text().split()
            runs[job] = {"returncode": int(code), "cpu_s": float(cpu)}
    else:
        made_at = revision()
        out.mkdir(parents=True, exist_ok=True)
        stamp.write_text(made_at + "\n")
        started = time.time()
        runs = run_all(jobs, args.config, out)
        for (corner, bench), run in runs.items():
            (out / corner / f"{bench}.rc").write_text(f"{run['returncode']} {run['cpu_s']}\n")
        print(f"all runs ended after {time.time() - started:.0f} s of wall time")

    lines = ["# Corner crossings", "",
             f"Revision {made_at}, schematic, wire_scale 1.0, `make crossings`.", ""]
    failures = []
    for corner, bench in jobs:
        run = runs[(corner, bench)]
        try:
            results, figures = collect(config, corner, bench, out, run["returncode"])
        except CrossingError as error:
            failures.append(str(error))
            lines += [f"### {bench} at {corner}", "", f"Failed to simulate: {error}", "",
                      f"CPU time of the run: {run['cpu_s']} s", ""]
            continue
        lines += summary_lines(corner, bench, results, figures, run["cpu_s"])
    (out / "summary.md").write_text("\n".join(lines))
    print(f"summary in {args.out / 'summary.md'}")

    for failure in failures:
        print(f"FAILED: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(2)
