# ------------------------------------------------------------------
# modelfit.py  Model parameters, results and jitter arithmetic
# ------------------------------------------------------------------
import math
import re

import numpy as np

import measure

BANDS = 8
PHASES = 8
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")

# Scalars of the model's parameter file, SI units
SCALARS = ("vdd", "tune_points", "icp_up", "icp_dn", "cap", "qnet", "pfd_overlap", "leak",
           "vlo", "vmid", "vhi", "inwin_window", "early_offset", "eq_gain", "eq_cycles",
           "eq_offset", "eq_cm", "trim_range", "div_delay", "preset_tau",
           "trim_slope", "trim_preset_tau", "trim_coupling", "trim_droop_points")
POSITIVE = ("vdd", "icp_up", "icp_dn", "cap", "inwin_window", "eq_gain", "eq_cycles",
            "trim_range", "div_delay", "preset_tau", "trim_slope", "trim_preset_tau")
COUNTS = ("tune_points", "eq_cycles", "trim_droop_points")
MAX_COUPLING = 1e10          # 1/s, two trims of an averager as one node

# Blocks that a partial file may leave out as a whole, with the bands, when
# its case holds them off
HELD_OFF = (("eq_gain", "eq_cycles", "eq_offset", "eq_cm", "trim_range",
             "trim_slope", "trim_preset_tau", "trim_coupling", "trim_droop_points"),
            ("inwin_window", "early_offset"),
            ("div_delay",))


class ModelError(ValueError):
    pass


# ---------------- parameter file ----------------

def tune_names(points, bands=range(BANDS)):
    names = [f"tune_v_{i}" for i in range(points)]
    names += [f"tune_d_{b}_{i}" for b in bands for i in range(points)]
    return names


def droop_names(points):
    return [f"trim_droop_{kind}_{i}" for kind in ("v", "rate") for i in range(points)]


def _given(params, partial):
    """(scalars, bands) the file must hold: all of them, or for a partial
    file every group and band of which any name is given."""
    if not partial:
        return SCALARS, tuple(range(BANDS))
    left_out = {name for group in HELD_OFF if not any(n in params for n in group) for name in group}
    bands = tuple(b for b in range(BANDS) if any(k.startswith(f"tune_d_{b}_") for k in params))
    if not bands:
        raise ValueError("a partial parameter file needs at least one band")
    return tuple(n for n in SCALARS if n not in left_out), bands


def table_names(params, scalars, bands):
    names = tune_names(int(params["tune_points"]), bands)
    if "trim_droop_points" in scalars:
        names += droop_names(int(params["trim_droop_points"]))
    return names


def check_parameters(params, partial=False):
    """Every parameter present, finite and in its physical range; raises ValueError.

    With partial, whole bands and the groups of HELD_OFF may be left out.
    """
    if not isinstance(params, dict):
        raise ValueError("parameters must be a dict")
    scalars, bands = _given(params, partial)
    missing = [n for n in scalars if n not in params]
    if missing:
        raise ValueError(f"missing parameters: {', '.join(missing)}")
    points = params["tune_points"]
    if isinstance(points, bool) or not float(points).is_integer() or points < 3:
        raise ValueError(f"tune_points must be an integer of at least 3, got {points!r}")
    points = int(points)
    droops = params.get("trim_droop_points", 2)
    if isinstance(droops, bool) or not float(droops).is_integer() or droops < 2:
        raise ValueError(f"trim_droop_points must be an integer of at least 2, got {droops!r}")
    expected = set(scalars) | set(table_names(params, scalars, bands))
    missing = [n for n in table_names(params, scalars, bands) if n not in params]
    if missing:
        raise ValueError(f"missing table points: {', '.join(missing[:4])}")
    unknown = sorted(set(params) - expected)
    if unknown:
        raise ValueError(f"unknown parameters: {', '.join(unknown)}")
    for name, value in params.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise ValueError(f"{name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
    for name in POSITIVE:
        if name in scalars and params[name] <= 0:
            raise ValueError(f"{name} must be positive, got {params[name]}")
    if not params["vlo"] < params["vmid"] < params["vhi"] < params["vdd"]:
        raise ValueError("the window needs vlo < vmid < vhi < vdd")
    if "eq_gain" in scalars:
        if not float(params["eq_cycles"]).is_integer():
            raise ValueError(f"eq_cycles must be a whole number of cycles, got {params['eq_cycles']}")
        if not params["eq_gain"] < 2:
            raise ValueError(f"eq_gain {params['eq_gain']} would make the equaliser unstable")
        if not 0 <= params["eq_cm"] < 1:
            raise ValueError(f"eq_cm must lie in [0, 1), got {params['eq_cm']}")
    volts = np.array([params[f"tune_v_{i}"] for i in range(points)])
    if np.any(np.diff(volts) <= 0):
        raise ValueError("tuning voltages must rise")
    for b in bands:
        delays = np.array([params[f"tune_d_{b}_{i}"] for i in range(points)])
        if np.any(delays <= 0) or np.any(np.diff(delays) >= 0):
            raise ValueError(f"band {b} delays must be positive and fall with vctrl")
    if "trim_droop_points" in scalars:
        levels = np.array([params[f"trim_droop_v_{i}"] for i in range(int(droops))])
        if np.any(np.diff(levels) <= 0) or levels[0] < 0 or levels[-1] > params["vdd"]:
            raise ValueError("trim droop levels must rise inside the supply")
        if not 0 <= params["trim_coupling"] <= MAX_COUPLING:
            raise ValueError(f"trim_coupling must lie in [0, {MAX_COUPLING:g}], got {params['trim_coupling']}")
    return points


def parameter_text(params, partial=False):
    """The model's parameter file, one 'name value' a line."""
    points = check_parameters(params, partial)
    scalars, bands = _given(params, partial)
    lines = []
    for name in scalars + tuple(table_names(params, scalars, bands)):
        value = params[name]
        if name in COUNTS:
            lines.append(f"{name} {int(value)}")
        else:
            lines.append(f"{name} {float(value):.9g}")
    return "\n".join(lines) + "\n"


def read_parameters(text, partial=False):
    """Parse a parameter file back, failing on any garbled or repeated line."""
    params = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or not NAME.match(words[0]) or not NUMBER.match(words[1]):
            raise ValueError(f"line {number} is garbled: {line!r}")
        if words[0] in params:
            raise ValueError(f"line {number} repeats {words[0]}")
        value = float(words[1])
        params[words[0]] = int(value) if words[0] in COUNTS else value
    check_parameters(params, partial)
    return params


# ---------------- model output ----------------

def read_model_output(text, required=()):
    """RESULT values and the TRACE of one model run.

    Any assertion failure, a missing MODEL DONE, a garbled RESULT or TRACE
    line or a missing required RESULT raises ModelError.
    """
    if not isinstance(text, str):
        raise ModelError("model output is missing")
    results, cycles, errors, failures, done = {}, [], [], [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if line.lstrip().startswith("ASSERT FAIL"):
            failures.append(line.strip())
        elif words[0] == "RESULT":
            if len(words) != 3 or not NAME.match(words[1]) or not NUMBER.match(words[2]):
                raise ModelError(f"garbled result line: {line!r}")
            # A case may print a result again later in the run, and the last one stands.
            results[words[1]] = float(words[2])
        elif words[0] == "TRACE":
            if len(words) != 3 or not words[1].isdigit() or not NUMBER.match(words[2]):
                raise ModelError(f"garbled trace line: {line!r}")
            cycles.append(int(words[1]))
            errors.append(float(words[2]))
        elif line.strip() == "MODEL DONE":
            done = True
    if failures:
        raise ModelError("; ".join(failures[:3]))
    if not done:
        raise ModelError("the model did not reach MODEL DONE")
    missing = [name for name in required if name not in results]
    if missing:
        raise ModelError(f"missing RESULT {', '.join(missing)}")
    if not all(math.isfinite(v) for v in results.values()):
        raise ModelError("a RESULT is not finite")
    if cycles and np.any(np.diff(cycles) <= 0):
        raise ModelError("trace cycles do not rise")
    return results, np.array(cycles, dtype=int), np.array(errors, dtype=float)


def worst(values, mode):
    """(case, value) of the largest ("max") or smallest ("min") value of a dict."""
    if not values:
        raise ValueError("no values to pick from")
    if mode not in ("max", "min"):
        raise ValueError(f"mode must be 'max' or 'min', got {mode!r}")
    for case, value in values.items():
        if value is None or not math.isfinite(value):
            raise ValueError(f"case {case} has no finite value")
    pick = max if mode == "max" else min
    case = pick(values, key=values.get)
    return case, values[case]


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = measure._series("values", values)
    return float(values[np.argmax(np.abs(values))])


# ---------------- tuning table ----------------

def delay_at(volts, delays, vctrl):
    """Delay at vctrl, ln(delay) linear between the table's points."""
    volts = measure._increasing("volts", volts, 2)
    delays = measure._series("delays", delays, 2)
    if delays.size != volts.size or np.any(delays <= 0):
        raise ValueError("delays must be positive, one for each voltage")
    vctrl = measure._number("vctrl", vctrl)
    if not volts[0] <= vctrl <= volts[-1]:
        raise ValueError(f"vctrl {vctrl} is outside the table [{volts[0]}, {volts[-1]}]")
    return float(np.exp(np.interp(vctrl, volts, np.log(delays))))


def frequency_at(volts, delays, vctrl):
    """Reference frequency at which a stage of this delay locks the line to T/2."""
    return 1.0 / (PHASES * delay_at(volts, delays, vctrl))


def search_band(volts, table, vmid, fref):
    """Band the search stops at: the fastest that reads late at vmid, else the slowest."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2:
        raise ValueError("the table needs one row of delays for each band")
    fref = measure._number("fref", fref, positive=True)
    target = 1.0 / (PHASES * fref)
    for band, delays in enumerate(table):
        if delay_at(volts, delays, vmid) > target:
            return band
    return table.shape[0] - 1


def edge_frequencies(volts, table, band, low, high, inset):
    """Frequencies at which band locks inset inside the span [low, high] of vctrl."""
    inset = measure._number("inset", inset)
    if not 0 <= inset < 0.5 or not low < high:
        raise ValueError("inset must lie in [0, 0.5) of a rising span")
    span = high - low
    delays = np.asarray(table, dtype=float)[band]
    return (frequency_at(volts, delays, low + inset * span),
            frequency_at(volts, delays, high - inset * span))


def window_locks(volts, table, fref, low, high):
    """(band, vctrl) of the bands that lock fref nearest to low and nearest to
    high while inside [low, high]; None when no band locks inside."""
    fref = measure._number("fref", fref, positive=True)
    target = 1.0 / (PHASES * fref)
    inside = []
    for band, delays in enumerate(np.asarray(table, dtype=float)):
        vctrl = measure.control_at_delay(volts, delays, target)
        if vctrl is not None and low <= vctrl <= high:
            inside.append((vctrl, band))
    if not inside:
        return None
    lowest, highest = min(inside), max(inside)
    return (lowest[1], lowest[0]), (highest[1], highest[0])


# ---------------- loop figures ----------------

def step_bandwidth(errors, fref, floor, settled):
    """(-3 dB bandwidth, decay a cycle) of a phase-step response that has
    settled over its last settled cycles, its decay fitted over the whole
    record after the first cycle (measure.step_decay)."""
    errors = measure._series("errors", errors, 2)
    settled_value(errors, measure._count("settled", settled))
    decay = measure.step_decay(errors, floor)
    return measure.bandwidth_3db(decay, fref), decay


def settled_value(errors, settled):
    """Mean of the last settled cycles of a phase-step response, which must
    lie within a tenth of the step."""
    errors = measure._series("errors", errors, 2)
    settled = measure._count("settled", settled)
    if errors.size < 2 * settled:
        raise ValueError(f"{errors.size} cycles cannot hold a settled tail of {settled}")
    tail = errors[-settled:]
    if np.ptp(tail) > 0.1 * abs(errors[0] - tail.mean()):
        raise ValueError("the response has not settled by the end of the record")
    return float(tail.mean())


def normalised_response(errors, final):
    """Phase-step response as (e - final) / (e[0] - final), 1 at the step and 0 when settled."""
    errors = measure._series("errors", errors, 2)
    final = measure._number("final", final)
    step = errors[0] - final
    if step == 0:
        raise ValueError("the response starts at its final value, so it holds no step")
    return (errors - final) / step


def response_difference_pct(measured, modelled, measured_final, modelled_final, cycles):
    """Largest difference of two normalised phase-step responses over their
    first cycles, in percent of the step. Both must step the same way."""
    cycles = measure._count("cycles", cycles)
    measured = measure._series("measured", measured, 2)
    modelled = measure._series("modelled", modelled, 2)
    measured_final = measure._number("measured_final", measured_final)
    modelled_final = measure._number("modelled_final", modelled_final)
    if measured.size < cycles or modelled.size < cycles:
        raise ValueError(f"{cycles} cycles are compared, but the responses hold "
                         f"{measured.size} and {modelled.size}")
    if np.sign(measured[0] - measured_final) != np.sign(modelled[0] - modelled_final):
        raise ValueError("the two responses start on opposite sides of lock")
    one = normalised_response(measured[:cycles], measured_final)
    other = normalised_response(modelled[:cycles], modelled_final)
    return float(100 * np.max(np.abs(one - other)))


def bandwidth_difference_pct(measured, modelled):
    """Difference of the modelled bandwidth from the measured one, in percent of the measured."""
    measured = measure._number("measured", measured, positive=True)
    modelled = measure._number("modelled", modelled, positive=True)
    return 100 * abs(modelled - measured) / measured


def agreement_pct(response_pct, bandwidth_pct):
    """The larger of the response and bandwidth differences."""
    values = [measure._number(name, value) for name, value in
              (("response_pct", response_pct), ("bandwidth_pct", bandwidth_pct))]
    if min(values) < 0:
        raise ValueError("a difference cannot be negative")
    return max(values)


def window_edges(offsets, flags):
    """(low, high) edges of the one run of set flags over rising offsets, each
    halfway between the last offset outside and the first inside."""
    offsets = measure._increasing("offsets", offsets, 3)
    flags = _flags(flags, offsets.size)
    inside = np.flatnonzero(flags)
    if inside.size == 0:
        raise ValueError("no offset reads inside the window")
    first, last = inside[0], inside[-1]
    if not flags[first:last + 1].all():
        raise ValueError("the window is not one run of offsets")
    if first == 0 or last == flags.size - 1:
        raise ValueError("the window reaches an end of the sweep")
    return (float((offsets[first - 1] + offsets[first]) / 2),
            float((offsets[last] + offsets[last + 1]) / 2))


def early_threshold(offsets, flags):
    """Offset halfway between the last read as early and the first read as late."""
    offsets = measure._increasing("offsets", offsets, 3)
    flags = _flags(flags, offsets.size)
    changes = np.flatnonzero(np.diff(flags))
    if changes.size != 1 or flags[0] != 1:
        raise ValueError("early must read 1 below one threshold and 0 above it")
    k = changes[0]
    return float((offsets[k] + offsets[k + 1]) / 2)


def _flags(flags, size):
    flags = measure._series("flags", flags)
    if flags.size != size or not np.all(np.isin(flags, (0, 1))):
        raise ValueError("flags must be 0 or 1, one for each offset")
    return flags.astype(int)


def approach_gain(values):
    """Share of the distance to its rest point that a series closes each
    step, from the ratio of its successive steps (three values or more)."""
    values = measure._series("values", values, 3)
    steps = np.diff(values)
    if np.all(steps[:-1] == 0):
        raise ValueError("the series does not move")
    ratio = float(np.dot(steps[1:], steps[:-1]) / np.dot(steps[:-1], steps[:-1]))
    if not 0 < ratio < 1:
        raise ValueError(f"the series does not approach a rest point (step ratio {ratio:.3f})")
    return 1.0 - ratio


def capacitance(time, volts, current, start, stop):
    """Mean current over the slope of a straight-line fit to volts, in [start, stop]."""
    time, volts = measure._waveform(time, volts, "volts")
    _, current = measure._waveform(time, current, "current")
    start, stop = measure._span(time, start, stop)
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise ValueError("fewer than three samples in the window")
    slope = np.polyfit(time[keep], volts[keep], 1)[0]
    mean = measure.mean_over(time, current, start, stop)
    if abs(slope) * (stop - start) < 1e-4:
        raise ValueError("the node moves less than 0.1 mV in the window")
    if mean == 0 or np.sign(slope) != np.sign(mean):
        raise ValueError(f"the current ({mean:.3e} A) does not charge the node ({slope:.3e} V/s)")
    return float(mean / slope)


def droop(leak, seconds, cap):
    """Change of vctrl held on cap while leak flows into it."""
    leak = measure._number("leak", leak)
    seconds = measure._number("seconds", seconds)
    cap = measure._number("cap", cap, positive=True)
    if seconds < 0:
        raise ValueError("a hold time cannot be negative")
    return leak * seconds / cap


def equaliser_gain(update_mv_per_ps, trim_ps_per_mv):
    """Share of an interval error removed by one update."""
    return measure._number("update", update_mv_per_ps) * measure._number("trim", trim_ps_per_mv)


def update_cycles(update_times, period):
    """Reference cycles between equaliser updates, which must be a whole number."""
    times = measure._increasing("update_times", update_times, 2)
    period = measure._number("period", period, positive=True)
    ratio = float(np.median(np.diff(times))) / period
    if abs(ratio - round(ratio)) > 0.05 or round(ratio) < 1:
        raise ValueError(f"updates come every {ratio:.3f} cycles, not a whole number")
    return int(round(ratio))


def settle_tau(time, values):
    """Time constant of an exponential settling, from where its distance to
    the final value falls from 60 % to 10 % of the start."""
    time, values = measure._waveform(time, values)
    distance = np.abs(values - values[-1])
    start = distance[0]
    if start <= 0:
        raise ValueError("the signal does not move")
    if distance[int(0.9 * distance.size)] > 0.05 * start:
        raise ValueError("the signal is still moving at the end of the record")
    band = (distance <= 0.6 * start) & (distance >= 0.1 * start)
    first = np.flatnonzero(distance <= 0.6 * start)
    last = np.flatnonzero(distance >= 0.1 * start)
    if not first.size or not last.size or band.sum() < 3:
        raise ValueError("the settling is not resolved by the samples")
    keep = band & (time >= time[first[0]]) & (time <= time[last[-1]])
    slope = np.polyfit(time[keep], np.log(distance[keep]), 1)[0]
    if slope >= 0:
        raise ValueError("the signal does not settle")
    return float(-1.0 / slope)



# ---------------- trims in standby ----------------

def droop_table(time, waves, start, stop):
    """(levels, rates, droops) of floating nodes: the mean voltage of each
    over [start, stop], its mean rate of change and its whole change, sorted
    by level."""
    start, stop = measure._span(measure._series("time", time, 2), start, stop)
    rows = []
    for wave in waves:
        _, wave = measure._waveform(time, wave, "wave")
        first, last = np.interp([start, stop], time, wave)
        rows.append((measure.mean_over(time, wave, start, stop), (last - first) / (stop - start), last - first))
    if len(rows) < 2:
        raise ValueError("at least two nodes are needed for a table")
    rows.sort()
    levels = np.array([row[0] for row in rows])
    if np.any(np.diff(levels) <= 0):
        raise ValueError("two nodes share one level")
    return levels, np.array([row[1] for row in rows]), np.array([row[2] for row in rows])


def pair_droop(levels, rates, coupling, start_r, start_f, seconds, steps=2000):
    """(end_r, end_f) of the two trims of an averager over seconds: each
    drifts at the rate of the table at its level (held at the table's ends),
    and their difference decays at twice the coupling."""
    levels = measure._increasing("levels", levels, 2)
    rates = measure._series("rates", rates, 2)
    if rates.size != levels.size:
        raise ValueError("one rate is needed for every level")
    coupling = measure._number("coupling", coupling)
    seconds = measure._number("seconds", seconds)
    if coupling < 0 or seconds < 0:
        raise ValueError("the coupling and the hold time cannot be negative")
    steps = measure._count("steps", steps)
    dt = seconds / steps
    shrink = math.exp(-2 * coupling * dt)
    rising, falling = measure._number("start_r", start_r), measure._number("start_f", start_f)
    for _ in range(steps):
        rising += float(np.interp(rising, levels, rates)) * dt
        falling += float(np.interp(falling, levels, rates)) * dt
        middle, half = (rising + falling) / 2, (falling - rising) / 2 * shrink
        rising, falling = middle - half, middle + half
    return rising, falling


def closing_time(time, gap, start, stop, share):
    """First time after start at which |gap| has fallen to share of its value
    at start, or stop when it never does."""
    time, gap = measure._waveform(time, gap, "gap")
    start, stop = measure._span(time, start, stop)
    share = measure._number("share", share)
    if not 0 < share < 1:
        raise ValueError(f"share must lie in (0, 1), got {share}")
    first = abs(float(np.interp(start, time, gap)))
    if first == 0:
        raise ValueError("the gap is zero at the start")
    inside = np.flatnonzero((time > start) & (time <= stop) & (np.abs(gap) <= share * first))
    return float(time[inside[0]]) if inside.size else stop


def pair_coupling(levels, rates, ends_r, ends_f, seconds, steps=400):
    """Coupling that takes the two trims' difference from its start to its
    end over seconds beside the drift of the table; 0 when they do not pull
    together, MAX_COUPLING when they end as one node."""
    (start_r, end_r), (start_f, end_f) = ends_r, ends_f
    target = measure._number("end_f", end_f) - measure._number("end_r", end_r)
    sign = math.copysign(1.0, measure._number("start_f", start_f) - measure._number("start_r", start_r))
    if start_f == start_r:
        raise ValueError("the two trims must start apart")

    def gap(coupling):
        rising, falling = pair_droop(levels, rates, coupling, start_r, start_f, seconds, steps)
        return sign * (falling - rising)

    target *= sign
    floor = 1e-3 / measure._number("seconds", seconds, positive=True)
    if target >= gap(0.0):
        return 0.0
    if target <= gap(MAX_COUPLING):
        return MAX_COUPLING
    if target >= gap(floor):
        return floor
    low, high = math.log(floor), math.log(MAX_COUPLING)
    for _ in range(50):
        middle = (low + high) / 2
        if gap(math.exp(middle)) > target:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


# ---------------- kick runs ----------------

class KickPlan:
    """Cycle numbers of a kick run: warm-up, then a clean cycle before every
    group of kicked cycles and one at the end."""

    def __init__(self, kicks, group, warm):
        for name, value in (("kicks", kicks), ("group", group)):
            measure._count(name, value)
        if isinstance(warm, bool) or not isinstance(warm, int) or warm < 0:
            raise ValueError(f"warm must be a whole number of cycles, got {warm!r}")
        self.kicked, self.clean = [], []
        cycle = warm
        while len(self.kicked) < kicks:
            self.clean.append(cycle)
            take = min(group, kicks - len(self.kicked))
            self.kicked += list(range(cycle + 1, cycle + 1 + take))
            cycle += take + 1
        self.clean.append(cycle)
        self.cycles = cycle + 2


def kick_plan(kicks, group, warm):
    return KickPlan(kicks, group, warm)


def edge_shifts(cycles, offsets, clean, kicked):
    """Edge offset of each kicked cycle less the clean baseline, interpolated
    between the clean cycles around it. Cycles that are neither may lack an edge."""
    cycles = np.asarray(cycles)
    try:
        offsets = np.asarray(offsets, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"offsets are not numeric: {error}") from None
    if offsets.ndim != 1 or cycles.shape != offsets.shape:
        raise ValueError("one offset is needed for every cycle")
    lookup = {}
    for cycle, offset in zip(cycles.tolist(), offsets):
        if cycle in lookup:
            raise ValueError(f"cycle {cycle} appears twice")
        lookup[cycle] = offset
    clean = sorted(clean)
    if len(clean) < 2:
        raise ValueError("at least two clean cycles are needed for a baseline")
    for cycle in list(clean) + list(kicked):
        if cycle not in lookup or not math.isfinite(lookup[cycle]):
            raise ValueError(f"cycle {cycle} has no edge")
    base = np.array([lookup[c] for c in clean])
    return np.array([lookup[c] - np.interp(c, clean, base) for c in kicked])


def divider_delay(starts, rises, period):
    """Median delay from a ckp rising crossing to the next clk_div rise."""
    period = measure._number("period", period, positive=True)
    lags = measure.lag_after(rises, starts, skip_early=True)
    if np.any(lags >= period):
        raise ValueError("a clk_div rise lies a period or more after its ckp edge")
    return float(np.median(lags))


# ---------------- jitter budget ----------------
# Timing noise of a rising edge, one-sided, in s^2/Hz, over [0, fref/2].

def kick_sensitivity(offsets, shifts, charge):
    """Edge shift per unit charge at each kick time, sorted by kick time."""
    offsets = measure._series("offsets", offsets, 5)
    shifts = measure._series("shifts", shifts, 5)
    if shifts.size != offsets.size:
        raise ValueError("one shift is needed for every kick")
    charge = measure._number("charge", charge)
    if charge == 0:
        raise ValueError("the kick charge must not be zero")
    order = np.argsort(offsets)
    if np.any(np.diff(offsets[order]) <= 0):
        raise ValueError("two kicks share one time")
    return offsets[order], shifts[order] / charge


def isf_integrals(offsets, sensitivity):
    """(integral of h, integral of h^2) over the kick times, trapezoidal."""
    offsets = measure._increasing("offsets", offsets, 5)
    sensitivity = measure._series("sensitivity", sensitivity, 5)
    if sensitivity.size != offsets.size:
        raise ValueError("one sensitivity is needed for every kick time")
    return (float(np.trapezoid(sensitivity, offsets)),
            float(np.trapezoid(sensitivity ** 2, offsets)))


def flicker_white(freq, psd):
    """(A, B) of psd = A / f + B, fitted to relative error, both kept non-negative."""
    freq = measure._increasing("freq", freq, 3)
    psd = measure._series("psd", psd, 3)
    if psd.size != freq.size or np.any(freq <= 0) or np.any(psd <= 0):
        raise ValueError("psd must be positive, one value for each frequency")
    rows = np.column_stack((1 / (freq * psd), 1 / psd))
    (a, b), *_ = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)
    if a < 0:
        a, b = 0.0, float(np.mean(psd))
    elif b < 0:
        a, b = float(np.mean(psd * freq)), 0.0
    return float(a), float(b)


def edge_psd(freq, flicker, white, integral, square_integral, fref):
    """Edge-time noise of one source: its slow part through the integral of
    h, its white part spread over the sampled band through that of h^2."""
    freq = measure._series("freq", freq)
    fref = measure._number("fref", fref, positive=True)
    for name, value in (("flicker", flicker), ("white", white), ("square_integral", square_integral)):
        if measure._number(name, value) < 0:
            raise ValueError(f"{name} must not be negative")
    integral = measure._number("integral", integral)
    return integral ** 2 * flicker / freq + white * square_integral / fref


def loop_error_gain(freq, decay, fref):
    """|(1 - z^-1) / (1 - a z^-1)|^2, the loop's shaping of line noise."""
    freq = measure._series("freq", freq)
    decay = measure._number("decay", decay)
    fref = measure._number("fref", fref, positive=True)
    if not 0 < decay < 1:
        raise ValueError(f"decay must lie in (0, 1), got {decay}")
    z = np.exp(-2j * np.pi * freq / fref)
    return np.abs((1 - z) / (1 - decay * z)) ** 2


def rms_jitter(freq, psd, low, high, points=4000):
    """sqrt of the integral of psd from low to high, psd linear in log f between points."""
    freq = measure._increasing("freq", freq, 2)
    psd = measure._series("psd", psd, 2)
    if psd.size != freq.size or np.any(psd < 0) or freq[0] <= 0:
        raise ValueError("psd must be non-negative, one value for each positive frequency")
    low = measure._number("low", low, positive=True)
    high = measure._number("high", high, positive=True)
    if not freq[0] <= low < high <= freq[-1]:
        raise ValueError(f"[{low}, {high}] is not inside [{freq[0]}, {freq[-1]}]")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.interp(np.log(grid), np.log(freq), psd)
    return float(math.sqrt(np.trapezoid(values, grid)))


def phase_noise_dbc(psd, carrier):
    """Single-sideband phase noise in dBc/Hz from an edge-time psd in s^2/Hz."""
    psd = measure._series("psd", psd)
    carrier = measure._number("carrier", carrier, positive=True)
    if np.any(psd <= 0):
        raise ValueError("psd must be positive to take its logarithm")
    return 10 * np.log10((2 * math.pi * carrier) ** 2 * psd / 2)
