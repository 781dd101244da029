# ------------------------------------------------------------------
# spicerun.py  Compose, run and read ngspice decks for the benches
# ------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
END_MARK = "RXDLL_END"
LANE_LOAD = ROOT / "benches/lane_load.sp"   # one lane's load on a phase, for the loop and equaliser decks


class SimulationError(RuntimeError):
    pass


# ---------------- corner from the environment ----------------

def corner():
    """Corner settings that signoff passes to a command bench."""
    names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST",
             "CAP_SPREAD", "RES_SPREAD", "WIRE_SCALE")
    missing = [n for n in names if not os.environ.get("SIGNOFF_" + n)]
    if missing:
        raise SimulationError("missing SIGNOFF_" + ", SIGNOFF_".join(missing))
    env = {n.lower(): os.environ["SIGNOFF_" + n] for n in names}
    for key in ("vdd", "temp", "cap_spread", "res_spread", "wire_scale"):
        env[key] = float(env[key])
    env["dir"] = Path(env["dir"])
    env["seed"] = os.environ.get("SIGNOFF_MISMATCH_SEED") or os.environ.get("SIGNOFF_SEED") or ""
    return env


# ---------------- deck composition and run ----------------

def compose(deck, header, netlist, includes=(), params=None):
    """Insert the corner header, the cells and the top-level includes after the deck's title line."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"empty deck {deck}")
    body = [lines[0], f".include {header}", f".include {netlist}"]
    body += [f".include {ROOT / inc}" for inc in includes]
    for name, value in (params or {}).items():
        body.append(f".param {name}={value}")
    body += lines[1:]
    return "\n".join(body) + "\n"


def run(deck_text, workdir, name):
    """Run one deck in batch mode; fail on any error line or a missing end mark."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"no OSDI model at {osdi}")
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    deck_file = workdir / f"{name}.sp"
    log_file = workdir / f"{name}.log"
    deck_file.write_text(deck_text)

    # ngspice can abort with exit code 0, so the log decides
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    proc = subprocess.run(["ngspice", "-b", deck_file.name], cwd=workdir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log_file.write_text(proc.stdout)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    check_log(proc.stdout, proc.returncode, log_file)
    return proc.stdout, cpu


def with_finer_step(attempt, steps, label):
    """attempt(steps), repeated once as attempt(2 * steps) when the first run
    stops on a too-small time step; any other failure is raised."""
    try:
        return attempt(steps)
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    print(f"{label} repeated with {2 * steps} steps a period", file=sys.stderr)
    return attempt(2 * steps)


def check_log(text, returncode, where="log"):
    bad = [l for l in text.splitlines()
           if re.match(r"\s*(error|fatal error)\s*:", l, re.I) or "simulation(s) aborted" in l
           or "timestep too small" in l.lower() or "ic on non-existent node" in l.lower()]
    if returncode != 0 or bad or END_MARK not in text:
        detail = "; ".join(bad[:5]) or f"exit {returncode}, no {END_MARK}"
        raise SimulationError(f"ngspice failed ({where}): {detail}")


# ---------------- results ----------------

def read_wrdata(path, names):
    """Read a file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"garbled data file {path}: {error}") from error
    if data.size == 0:
        raise SimulationError(f"empty data file {path}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"non-finite value in {path}")
    columns = {}
    for name in names:
        if name not in header:
            raise SimulationError(f"{path.name} has no column {name}")
        columns[name] = data[:, header.index(name)]
    columns["time"] = data[:, 0]
    return columns


def read_state(path):
    """Node voltages at the last point of an ASCII raw file, by node name.

    Device-internal nodes (names with #) and currents are left out, because
    .ic cannot reach them.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no raw file {path}")
    text = path.read_text()
    try:
        head, values = text.split("Values:", 1)
        count = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[1], re.M)
        numbers = np.array(values.split(), dtype=float)
    except (AttributeError, ValueError, IndexError) as error:
        raise SimulationError(f"garbled raw file {path}: {error}") from None
    if len(names) != count or points < 1 or numbers.size != points * (count + 1):
        raise SimulationError(f"raw file {path} holds {numbers.size} numbers for {points} points "
                              f"of {count} variables named {len(names)} times")
    last = numbers[-count:]
    if not np.all(np.isfinite(last)):
        raise SimulationError(f"non-finite value in {path}")
    state = {}
    for name, value in zip(names, last):
        match = re.fullmatch(r"v\(([^#()]+)\)", name)
        if match:
            state[match.group(1)] = float(value)
    if not state:
        raise SimulationError(f"raw file {path} holds no node voltage")
    return state


def measures(text):
    """Values of .meas lines and print statements, name = number."""
    found = {}
    number = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
    for match in re.finditer(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({number})(?=\s|$)", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


# ---------------- netlist structure ----------------

def _subcircuits(texts):
    """Subcircuits of the given netlist texts by name (ports and cards), and
    the cards outside every definition.

    A definition nested in another is a subcircuit of its own, and its cards
    stay out of the outer one.
    """
    subckts, stack, top = {}, [], []
    for text in texts:
        for words in _cards(text):
            key = words[0].lower()
            if key == ".subckt":
                if len(words) < 2:
                    raise SimulationError("a .subckt card without a name")
                stack.append(words[1].lower())
                subckts[stack[-1]] = {"ports": [w.lower() for w in words[2:] if "=" not in w], "cards": []}
            elif key == ".ends":
                if stack:
                    stack.pop()
            elif stack:
                subckts[stack[-1]]["cards"].append(words)
            else:
                top.append(words)
    return subckts, top


def _read(files):
    return [Path(file).read_text() for file in files]


# ---------------- transistor count ----------------

def count_transistors(files, top_instances):
    """Transistors under the given top-level instance lines, through every subcircuit level."""
    subckts, _ = _subcircuits(_read(files))
    _, top = _subcircuits(["\n".join(top_instances)])
    return _count_cards(subckts, top)


def deck_transistors(deck_text, files):
    """Transistors under a deck's top-level instances, through its own
    subcircuits and those defined in files. The first line is the title."""
    body = deck_text.split("\n", 1)[1] if "\n" in deck_text else ""
    subckts, top = _subcircuits(_read(files) + [body])
    return _count_cards(subckts, top)


def _count_cards(subckts, cards):
    memo = {}

    def devices(name):
        if name not in memo:
            if name not in subckts:
                raise SimulationError(f"subcircuit {name} not found")
            memo[name] = sum(_count_card(words, devices) for words in subckts[name]["cards"])
        return memo[name]

    return sum(_count_card(words, devices) for words in cards)


# ---------------- device paths ----------------

def deck_device_paths(deck_text, files):
    """Every transistor instance under a deck's top level, as (ngspice path,
    multiplier). Paths are lower case and joined by dots, n.xdll.xs1.nps_p1,
    as alter reaches them. A top-level device keeps its own name."""
    body = deck_text.split("\n", 1)[1] if "\n" in deck_text else ""
    subckts, top = _subcircuits(_read(files) + [body])
    found = []

    def walk(cards, prefix):
        for words in cards:
            first = words[0][0].lower()
            if first == "n":
                name = words[0].lower()
                found.append((f"n.{'.'.join(prefix)}.{name}" if prefix else name, _multiplier(words)))
            elif first == "x":
                ports = [w for w in words[1:] if "=" not in w]
                name = ports[-1].lower()
                if name not in subckts:
                    raise SimulationError(f"subcircuit {name} not found")
                walk(subckts[name]["cards"], prefix + [words[0].lower()])

    walk(top, [])
    return found


def _multiplier(words):
    values = dict(w.lower().split("=", 1) for w in words if "=" in w)
    text = values.get("m", "1")
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise SimulationError(f"multiplier {text!r} on {words[0]} is not a whole number")
    return int(text)


# ---------------- gate load ----------------

def gate_area(files, subckt, node):
    """Sum of nfin times l (nm) times m over every transistor gate on node, through every subcircuit level."""
    subckts, _ = _subcircuits(_read(files))

    def area(name, net):
        if name not in subckts:
            raise SimulationError(f"subcircuit {name} not found")
        total = 0.0
        for words in subckts[name]["cards"]:
            first = words[0][0].lower()
            if first == "n":
                if len(words) < 6:
                    raise SimulationError(f"short transistor card {' '.join(words)}")
                if words[2].lower() == net:
                    total += _fins(words) * _length_nm(words) * _multiplier(words)
            elif first == "x":
                ports = [w.lower() for w in words[1:] if "=" not in w]
                inner = subckts.get(ports[-1], {}).get("ports")
                if inner is None:
                    raise SimulationError(f"subcircuit {ports[-1]} not found")
                total += sum(area(ports[-1], inner[k]) for k, p in enumerate(ports[:-1]) if p == net)
        return total

    return area(subckt.lower(), node.lower())


def _fins(words):
    values = dict(w.lower().split("=", 1) for w in words if "=" in w)
    if "nfin" not in values:
        raise SimulationError(f"no nfin on {words[0]}")
    return int(values["nfin"])


def _length_nm(words):
    values = dict(w.lower().split("=", 1) for w in words if "=" in w)
    text = values.get("l", "")
    match = re.fullmatch(r"([\d.]+)n", text)
    if not match:
        raise SimulationError(f"length {text!r} on {words[0]} is not in nm")
    return float(match.group(1))


def _count_card(words, devices):
    first = words[0][0].lower()
    if first == "n":
        return 1
    if first == "x":
        ports = [w for w in words[1:] if "=" not in w]
        return devices(ports[-1].lower())
    return 0


def _cards(text):
    """Cards as word lists: comment lines skipped, end-of-line comments cut, continuations joined."""
    cards = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.split(r"\s[$;]|^[$;]", raw, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if cards:
                cards[-1] += line[1:].split()
            continue
        if line:
            cards.append(line.split())
    return cards
