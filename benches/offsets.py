# ------------------------------------------------------------------
# offsets.py  Threshold offsets drawn per device from seed and path
# ------------------------------------------------------------------
import hashlib
import re

import numpy as np

import spicerun

SIGMA_V = 0.020   # threshold offset sigma of one transistor instance


def draw(seed, path, multiplier=1, sigma=SIGMA_V):
    """Offset in volts of one device, the same in every deck of one seed.

    A device written m=N stands for N instances, so it gets sigma/sqrt(N).
    """
    if multiplier < 1:
        raise ValueError(f"multiplier {multiplier} on {path}")
    key = hashlib.sha256(f"{int(seed)}/{path.lower()}".encode()).digest()
    normal = np.random.Generator(np.random.PCG64(int.from_bytes(key[:16], "little"))).standard_normal()
    return sigma / np.sqrt(multiplier) * float(normal)


def table(seed, devices, select=None, rename=None):
    """Offsets by deck path for (path, multiplier) pairs.

    select, a pattern, keeps only the paths that it matches in the IP's
    naming. rename maps a deck's path prefix to the prefix that the same
    device has in the closed-loop deck (n.xline. to n.xdll.xline.), so a
    device draws the same offset in every deck of one seed.
    """
    return {path: draw(seed, name, multiplier)
            for path, name, multiplier in _chosen(devices, select, rename)}


def expanded_mean_table(seed, devices, select=None, rename=None):
    """Offsets for a deck written with m=N that stand for the same deck
    expanded by expand(): an m=N device gets the mean of the offsets that
    its N expanded instances draw, so both decks hold the same draw."""
    found = {}
    for path, name, multiplier in _chosen(devices, select, rename):
        if multiplier == 1:
            found[path] = draw(seed, name)
        else:
            found[path] = float(np.mean([draw(seed, f"{name}_e{k}") for k in range(1, multiplier + 1)]))
    return found


def _chosen(devices, select, rename):
    pattern = re.compile(select) if select else None
    for path, multiplier in devices:
        name = path.lower()
        for deck_prefix, ip_prefix in (rename or {}).items():
            if name.startswith(deck_prefix):
                name = ip_prefix + name[len(deck_prefix):]
                break
        if pattern is None or pattern.search(name):
            yield path, name, multiplier


def expand(text):
    """Netlist text with every transistor card written m=N (N > 1) replaced by
    N cards of one instance each, named NAME_e1 to NAME_eN."""
    out = []
    for raw in text.split("\n"):
        words = raw.partition(" $")[0].split()
        if words and words[0].startswith("+") and any(w.lower().startswith("m=") for w in words):
            raise spicerun.SimulationError(f"a multiplier on a continuation line: {raw.strip()}")
        count = spicerun._multiplier(words) if words and words[0][0].lower() == "n" else 1
        if count == 1:
            out.append(raw)
            continue
        rest = [w for w in words[1:] if not w.lower().startswith("m=")]
        out += [" ".join([f"{words[0]}_e{k}"] + rest) for k in range(1, count + 1)]
    return "\n".join(out)


def alter_lines(offsets):
    return [f"alter @{path}[delvtrand]={value:.6e}" for path, value in sorted(offsets.items())]


def apply(deck_text, offsets):
    """Insert the alter lines before the first run of the deck's control block."""
    lines = deck_text.split("\n")
    inside = False
    for index, line in enumerate(lines):
        word = line.strip().lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word == "run":
            return "\n".join(lines[:index] + alter_lines(offsets) + lines[index:])
    raise spicerun.SimulationError("no run line in a .control block to put the offsets before")
