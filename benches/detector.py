# ------------------------------------------------------------------
# detector.py  Static offset of the detector, pump and bias
# ------------------------------------------------------------------
from pathlib import Path

import numpy as np

import measure
import offsets
import spicerun

DECK = Path(__file__).with_suffix(".sp")
INCLUDES = [spicerun.LANE_LOAD]
RENAME = {"n.xpfd.": "n.xdll.xpfd.", "n.xcp.": "n.xdll.xcp.", "n.xbias.": "n.xdll.xbias."}
BLOCKS = r"^n\.xdll\.(xpfd|xcp|xbias)\."   # the bench drivers and pads never draw an offset
CELLS = ("pfd", "charge_pump", "bias")

# ---------------- run plan ----------------
EDGE           = 20e-12
FIRST          = 0.4e-9
SETTLE_CYCLES  = 1
MEASURE_CYCLES = 3
STEPS          = 250
FIRST_SKEWS    = (-3e-12, 3e-12)
SPAN           = 1.5e-12
PASSES         = 4
REACH          = 0.3    # of a period, past which the detector's pairing of edges breaks


def transistors(env):
    files = [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]
    return spicerun.deck_transistors(DECK.read_text(), files)


# ---------------- arithmetic ----------------

def cycle_current(time, current, start, period, cycles):
    """Mean current over whole cycles from start, that is the net charge a cycle over the period."""
    cycles = measure._count("cycles", cycles)
    period = measure._number("period", period, positive=True)
    return measure.mean_over(time, current, start, start + cycles * period)


def zero_skew(skews, currents):
    """Skew at which the mean current crosses zero, interpolated between the
    two adjacent skews around it. The current must rise with the skew (fb
    late pumps up) and cross zero exactly once."""
    skews = measure._series("skews", skews, 2)
    currents = measure._series("currents", currents, 2)
    if skews.size != currents.size:
        raise ValueError(f"{skews.size} skews but {currents.size} currents")
    order = np.argsort(skews)
    skews, currents = skews[order], currents[order]
    if np.any(np.diff(skews) <= 0):
        raise ValueError("a skew is listed twice")
    if np.any(np.diff(currents) <= 0):
        raise ValueError("the mean current does not rise with the skew")
    above = np.flatnonzero(currents >= 0)
    if above.size == 0 or above[0] == 0 and currents[0] > 0:
        raise ValueError(f"the current never crosses zero between {skews[0]:.3e} and {skews[-1]:.3e} s")
    k = above[0]
    if currents[k] == 0:
        return float(skews[k])
    s0, s1, i0, i1 = skews[k - 1], skews[k], currents[k - 1], currents[k]
    return float(s0 - i0 * (s1 - s0) / (i1 - i0))


def estimate_skew(skews, currents):
    """Zero of the straight line through the points, for the next pass."""
    skews = measure._series("skews", skews, 2)
    currents = measure._series("currents", currents, 2)
    if skews.size != currents.size:
        raise ValueError(f"{skews.size} skews but {currents.size} currents")
    slope, intercept = np.polyfit(skews, currents, 1)
    if not slope > 0:
        raise ValueError("the mean current does not rise with the skew")
    return float(-intercept / slope)


# ---------------- stimulus ----------------

def _pwl(name, node, rises, period, vdd):
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + period / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    body = " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def stimulus(skews, period, vdd):
    """Source lines for ref and fb, one segment of cycles at each skew."""
    per_segment = SETTLE_CYCLES + MEASURE_CYCLES
    refs, fbs = [], []
    for k, skew in enumerate(skews):
        for c in range(per_segment):
            rise = FIRST + (k * per_segment + c) * period
            refs.append(rise)
            fbs.append(rise + skew)
    lines = [_pwl("vref_src", "ref_src", refs, period, vdd), _pwl("vfb_src", "fb_src", fbs, period, vdd)]
    stop = FIRST + len(skews) * per_segment * period + period / 2
    return "\n".join(lines) + "\n", stop


# ---------------- run ----------------

def _run(env, seed, vctrl, period, skews, select, name):
    workdir = Path(env["dir"]) / name
    workdir.mkdir(parents=True, exist_ok=True)
    text, stop = stimulus(skews, period, env["vdd"])
    stimulus_file = workdir / f"{name}_stimulus.sp"
    stimulus_file.write_text(text)
    params = {"vctrl": f"{vctrl:.6f}", "en_on": f"{FIRST - period / 2:.6e}",
              "tstop": f"{stop:.6e}", "tmax": f"{period / STEPS:.6e}"}
    deck = spicerun.compose(DECK, env["header"], env["netlist"],
                            includes=INCLUDES + [stimulus_file], params=params)
    deck = deck.replace("detector.dat", f"{name}.dat")
    if seed is not None:
        files = [env["netlist"]] + [spicerun.ROOT / inc for inc in INCLUDES]
        devices = spicerun.deck_device_paths(deck, files)
        blocks = offsets.table(seed, devices, BLOCKS, RENAME, offsets.cell_devices(deck, files, CELLS))
        drawn = offsets.table(seed, devices, select, RENAME) if select else blocks
        deck = offsets.apply(deck, {path: value for path, value in drawn.items() if path in blocks}, devices)
    _, cpu = spicerun.run(deck, workdir, name)
    data = spicerun.read_wrdata(workdir / f"{name}.dat", ["icp", "v(ref)", "v(fb)"])
    return segment_figures(data, env["vdd"], period, len(skews)), cpu


def segment_figures(data, vdd, period, segments):
    """Skew at the detector's pins and mean current of each segment's measured cycles."""
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(time, data["v(fb)"], vdd / 2, "rise")
    per_segment = SETTLE_CYCLES + MEASURE_CYCLES
    if ref.size < segments * per_segment:
        raise ValueError(f"{ref.size} reference edges for {segments} segments of {per_segment} cycles")
    skews, currents = [], []
    for k in range(segments):
        first = k * per_segment + SETTLE_CYCLES
        edges = ref[first:first + MEASURE_CYCLES]
        skews.append(float(np.mean(measure.pair_edges(edges, fb, period))))
        currents.append(cycle_current(time, data["icp"], edges[0] - period / 4, period, MEASURE_CYCLES))
    return skews, currents


def static_offset(env, seed, vctrl, period, select=None, name="detector"):
    """Skew of fb against ref at the detector's pins (positive = fb late) at
    which the pump's net charge a cycle is zero, and the CPU seconds spent.

    The threshold offsets of seed go on the devices of the detector, pump
    and bias that select matches in the IP's naming (all three blocks when
    select is None, none when seed is None).
    """
    cpu_total = 0.0
    plan = list(FIRST_SKEWS)
    for attempt in range(PASSES):
        found, cpu = _run(env, seed, vctrl, period, plan, select, f"{name}_{attempt}")
        cpu_total += cpu
        estimate = estimate_skew(*found)
        if abs(estimate) > REACH * period:
            raise ValueError(f"no lock point within {REACH} of a period (estimate {estimate:.3e} s)")
        # The first pass only aims the second, whose narrow pair sits across the kink
        # where the up and dn slopes meet. A pass that misses the zero is widened.
        if attempt > 0:
            try:
                return zero_skew(*found), cpu_total
            except ValueError:
                if attempt == PASSES - 1:
                    raise
        width = SPAN * 2 ** attempt
        plan = [estimate - width, estimate + width]
    raise ValueError(f"no zero crossing in {PASSES} passes")
