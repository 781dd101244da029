# ------------------------------------------------------------------
# offsets.py  Threshold offsets drawn per device from seed and path
# ------------------------------------------------------------------
import hashlib
import re

import numpy as np

import spicerun

SIGMA_V = 0.020   # threshold offset sigma of one transistor instance


class SelectionError(spicerun.SimulationError):
    """A selection of devices that draws none, or fewer than the deck holds."""


def draw(seed, path, multiplier=1, sigma=SIGMA_V):
    """Offset in volts of one device, the same in every deck of one seed.

    A device written m=N stands for N instances, so it gets sigma/sqrt(N).
    """
    if multiplier < 1:
        raise ValueError(f"multiplier {multiplier} on {path}")
    key = hashlib.sha256(f"{int(seed)}/{path.lower()}".encode()).digest()
    normal = np.random.Generator(np.random.PCG64(int.from_bytes(key[:16], "little"))).standard_normal()
    return sigma / np.sqrt(multiplier) * float(normal)


def table(seed, devices, select=None, rename=None, holds=None):
    """Offsets by deck path for (path, multiplier) pairs.

    select, a pattern, keeps only the paths that it matches in the IP's
    naming. rename maps a deck's path prefix to the prefix that the same
    device has in the closed-loop deck (n.xline. to n.xdll.xline.), so a
    device draws the same offset in every deck of one seed. holds, the deck
    paths of the group that select stands for (cell_devices), must all be
    drawn.

    A renamed instance would otherwise leave the deck without its mismatch,
    so the table fails when it draws no device, when a rename prefix names
    no device of the deck, or when it leaves out a device of holds.
    """
    found = {path: draw(seed, name, multiplier)
             for path, name, multiplier in _chosen(devices, select, rename)}
    return _holding(found, holds)


def expanded_mean_table(seed, devices, select=None, rename=None, holds=None):
    """Offsets for a deck written with m=N that stand for the same deck
    expanded by expand(): an m=N device gets the mean of the offsets that
    its N expanded instances draw, so both decks hold the same draw. It
    fails as table does."""
    found = {}
    for path, name, multiplier in _chosen(devices, select, rename):
        if multiplier == 1:
            found[path] = draw(seed, name)
        else:
            found[path] = float(np.mean([draw(seed, f"{name}_e{k}") for k in range(1, multiplier + 1)]))
    return _holding(found, holds)


def _chosen(devices, select, rename):
    devices = list(devices or [])
    if not devices:
        raise SelectionError("the deck holds no device to draw an offset for")
    rename = rename or {}
    for deck_prefix in rename:
        if not any(path.lower().startswith(deck_prefix) for path, _ in devices):
            raise SelectionError(f"no device of the deck lies under {deck_prefix}, so an instance "
                                 f"was renamed and its devices would draw no offset")

    pattern = re.compile(select) if select else None
    chosen = []
    for path, multiplier in devices:
        name = path.lower()
        for deck_prefix, ip_prefix in rename.items():
            if name.startswith(deck_prefix):
                name = ip_prefix + name[len(deck_prefix):]
                break
        if pattern is None or pattern.search(name):
            chosen.append((path, name, multiplier))
    if not chosen:
        raise SelectionError(f"the selection {select!r} draws no device of the deck")
    return chosen


def _holding(found, holds):
    if holds is None:
        return found
    held = set(holds)
    if not held:
        raise SelectionError("the deck holds no device of the group")
    missing = sorted(held - set(found))
    if missing:
        raise SelectionError(f"the selection draws {len(held) - len(missing)} of the {len(held)} devices "
                             f"that the deck holds for its group and leaves out {missing[0]}")
    return found


def cell_devices(deck_text, files, cells):
    """Deck paths of the transistors inside any instance of the named cells,
    at any depth. The cells are found by name, so a renamed instance still
    counts."""
    cells = {cell.lower() for cell in cells}
    body = deck_text.split("\n", 1)[1] if "\n" in deck_text else ""
    subckts, top = spicerun._subcircuits(spicerun._read(files) + [body])
    unknown = sorted(cells - set(subckts))
    if unknown:
        raise SelectionError(f"no subcircuit {', '.join(unknown)} in the deck or its files")
    found = []

    def walk(cards, prefix, inside):
        for words in cards:
            first = words[0][0].lower()
            if first == "n" and inside:
                found.append(f"n.{'.'.join(prefix)}.{words[0].lower()}")
            elif first == "x":
                name = [w for w in words[1:] if "=" not in w][-1].lower()
                if name not in subckts:
                    raise spicerun.SimulationError(f"subcircuit {name} not found")
                walk(subckts[name]["cards"], prefix + [words[0].lower()], inside or name in cells)

    walk(top, [], False)
    if not found:
        raise SelectionError(f"the deck holds no device inside {', '.join(sorted(cells))}")
    return found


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


def apply(deck_text, offsets, devices=None):
    """Insert the alter lines before the first run of the deck's control block.

    An empty table fails, because the deck would run without mismatch. Given
    the deck's (path, multiplier) devices, a path that names none of them
    fails too.
    """
    if not offsets:
        raise SelectionError("no offset to apply, so the deck would run without mismatch")
    if devices is not None:
        missing = sorted(set(offsets) - {path for path, _ in devices})
        if missing:
            raise SelectionError(f"{len(missing)} offsets name no device of the deck, {missing[0]} first")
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
