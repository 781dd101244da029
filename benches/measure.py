# ------------------------------------------------------------------
# measure.py  Edge, phase, power and loop measurements on waveforms
# ------------------------------------------------------------------
import math

import numpy as np

PHASES = 8


# ---------------- input checks ----------------

def _series(name, values, minimum=1):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} items, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _increasing(name, values, minimum=1):
    array = _series(name, values, minimum)
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and number <= 0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _count(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise ValueError(f"{name} must be a positive integer, got {value!r}")
    return int(value)


# ---------------- edges ----------------

def crossings(time, volts, level, edge):
    """Times where volts crosses level in the given direction ("rise" or "fall").

    A sample exactly at level counts as above it. Each crossing is interpolated
    linearly between the two samples around it.
    """
    time = _increasing("time", time, 2)
    volts = _series("volts", volts, 2)
    if volts.size != time.size:
        raise ValueError(f"time has {time.size} samples but volts has {volts.size}")
    level = _number("level", level)
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = volts >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])

    t0, t1 = time[index], time[index + 1]
    v0, v1 = volts[index], volts[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def _nearest(targets, times, period, what):
    # Pair every target with its nearest edge closer than half a period. Targets
    # left unpaired may only sit at the ends, and paired edges must be successive,
    # because a gap or a reused edge means a missing or extra edge mid-record.
    later = np.searchsorted(times, targets)
    earlier = np.clip(later - 1, 0, times.size - 1)
    later = np.clip(later, 0, times.size - 1)
    position = np.where(np.abs(times[earlier] - targets) <= np.abs(times[later] - targets),
                        earlier, later)
    distance = times[position] - targets
    paired = np.abs(distance) < period / 2
    if not paired.any():
        raise ValueError(f"no {what} edge lies within half a period")

    first, last = np.flatnonzero(paired)[[0, -1]]
    if not paired[first:last + 1].all():
        raise ValueError(f"{what} edge missing inside the record")
    used = position[first:last + 1]
    if np.any(np.diff(used) != 1):
        raise ValueError(f"{what} edges skipped or reused inside the record")
    return first, last, used


def pair_edges(ref_times, fb_times, period):
    """Signed phase error fb - ref for each paired reference cycle (positive = feedback late)."""
    ref = _increasing("ref_times", ref_times)
    fb = _increasing("fb_times", fb_times)
    period = _number("period", period, positive=True)

    first, last, used = _nearest(ref, fb, period, "feedback")
    return fb[used] - ref[first:last + 1]


def paired_reference(ref_times, fb_times, period):
    """Reference edge times that go with the values of pair_edges."""
    ref = _increasing("ref_times", ref_times)
    fb = _increasing("fb_times", fb_times)
    period = _number("period", period, positive=True)

    first, last, _ = _nearest(ref, fb, period, "feedback")
    return ref[first:last + 1]


# ---------------- series ----------------

def peak_to_peak(values):
    values = _series("values", values, 2)
    return float(values.max() - values.min())


def window(series, count):
    """The last count items of series."""
    count = _count("count", count)
    series = _series("series", series)
    if series.size < count:
        raise ValueError(f"series has {series.size} items, window needs {count}")
    return series[-count:]


# ---------------- phases ----------------

def _phase_cycles(edge_lists, period):
    # Rows hold P0..P7 and the next P0 of each complete cycle. A cycle is
    # complete when every other phase rises exactly once, in order, between
    # two successive P0 edges.
    if edge_lists is None or len(edge_lists) != PHASES:
        raise ValueError(f"need rising edges of {PHASES} phases")
    edges = [_increasing(f"P{k} edges", times) for k, times in enumerate(edge_lists)]
    period = _number("period", period, positive=True)
    starts = edges[0]
    if starts.size < 2:
        raise ValueError("P0 needs at least two edges to bound a cycle")

    span = np.diff(starts)
    if np.any(np.abs(span - period) > period / 2):
        raise ValueError("a P0 cycle is far from the given period")

    rows, complete = [], []
    for start, stop in zip(starts[:-1], starts[1:]):
        row = [start]
        for times in edges[1:]:
            inside = times[(times >= start) & (times < stop)]
            row.append(inside[0] if inside.size == 1 else np.nan)
        row.append(stop)
        row = np.array(row)
        rows.append(row)
        complete.append(bool(np.all(np.isfinite(row)) and np.all(np.diff(row) > 0)))

    complete = np.array(complete)
    if not complete.any():
        raise ValueError("no complete cycle of eight phases")
    first, last = np.flatnonzero(complete)[[0, -1]]
    if not complete[first:last + 1].all():
        raise ValueError("an incomplete phase cycle inside the record")
    return np.array(rows[first:last + 1])


def phase_intervals(edge_lists, period):
    """Intervals P(k) to P(k+1) per complete cycle, shape cycles x 8, P7 to the next P0 last."""
    return np.diff(_phase_cycles(edge_lists, period), axis=1)


def spacing_error(intervals, period):
    """Worst |interval - period/8| over every cycle and phase."""
    if intervals is None:
        raise ValueError("intervals are missing")
    try:
        intervals = np.asarray(intervals, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"intervals are not numeric: {error}") from None
    if intervals.ndim != 2 or intervals.shape[1] != PHASES or intervals.shape[0] < 1:
        raise ValueError(f"intervals must be cycles x {PHASES}, got shape {intervals.shape}")
    if not np.all(np.isfinite(intervals)):
        raise ValueError("intervals hold non-finite values")
    period = _number("period", period, positive=True)
    return float(np.max(np.abs(intervals - period / PHASES)))


def phase_jitter(edge_lists, ref_times, period):
    """Peak-to-peak of each phase's edge time against its cycle's reference edge.

    The reference edge of a cycle is the one nearest to that cycle's P0 edge.
    Returns the eight peak-to-peak values (P0..P7) and the worst of them.
    """
    cycles = _phase_cycles(edge_lists, period)[:, :PHASES]
    ref = _increasing("ref_times", ref_times)
    period = _number("period", period, positive=True)
    if cycles.shape[0] < 2:
        raise ValueError("jitter needs at least two complete cycles")

    first, last, used = _nearest(cycles[:, 0], ref, period, "reference")
    relative = cycles[first:last + 1] - ref[used][:, None]
    if relative.shape[0] < 2:
        raise ValueError("jitter needs at least two cycles with a reference edge")
    per_phase = relative.max(axis=0) - relative.min(axis=0)
    return per_phase, float(per_phase.max())


# ---------------- power ----------------

def average_power(time, current, vdd, start, stop, *, convention):
    """Mean of vdd times the supply current over [start, stop], trapezoidal.

    convention must be given. "ngspice" takes i(vsource) as written by ngspice,
    which flows from the + node through the source and is therefore negative
    while the source delivers current, and negates it. "drawn" takes a current
    that is already positive when drawn from the supply.
    """
    time = _increasing("time", time, 2)
    current = _series("current", current, 2)
    if current.size != time.size:
        raise ValueError(f"time has {time.size} samples but current has {current.size}")
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    stop = _number("stop", stop)
    if convention == "ngspice":
        drawn = -current
    elif convention == "drawn":
        drawn = current
    else:
        raise ValueError(f"convention must be 'ngspice' or 'drawn', got {convention!r}")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start}, {stop}] is empty or outside [{time[0]}, {time[-1]}]")

    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, drawn)
    power = vdd * np.trapezoid(values, points) / (stop - start)

    # A supply feeding the circuit delivers net power, so a negative mean
    # means the sign convention was wrong.
    if power <= 0:
        raise ValueError(f"supply power {power} W is not positive, check the current convention")
    return float(power)


# ---------------- loop response ----------------

def _decay_residual(errors, steps, rate):
    basis = np.column_stack((np.ones_like(steps), np.exp(-rate * steps)))
    solution, _, _, _ = np.linalg.lstsq(basis, errors, rcond=None)
    residual = errors - basis @ solution
    return float(residual @ residual), solution


def fit_decay(errors):
    """Least-squares fit of e[n] = e_inf + (e0 - e_inf) a^n, returning (a, e_inf).

    The decay rate -ln(a) is searched on a log grid and refined by golden
    section, with e_inf and the amplitude solved linearly at each rate.
    """
    errors = _series("errors", errors, 4)
    steps = np.arange(errors.size, dtype=float)
    if np.ptp(errors) == 0:
        raise ValueError("error series is constant, nothing decays")

    # A best rate on either end of the grid (a above 0.99999 or below 2e-9)
    # is no measurable decay.
    rates = np.logspace(-5, math.log10(20), 400)
    scores = [_decay_residual(errors, steps, rate)[0] for rate in rates]
    best = int(np.argmin(scores))
    if best in (0, rates.size - 1):
        raise ValueError("error series does not decay within the record")

    low, high = math.log(rates[best - 1]), math.log(rates[best + 1])
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _decay_residual(errors, steps, math.exp(left))[0] < \
                _decay_residual(errors, steps, math.exp(right))[0]:
            high = right
        else:
            low = left
    rate = math.exp((low + high) / 2)
    score, (e_inf, amplitude) = _decay_residual(errors, steps, rate)

    # Ripple alone can be fitted by a tiny amplitude, so the decaying part
    # must stand clear of what the fit leaves over.
    rms = math.sqrt(score / errors.size)
    if abs(amplitude) <= 3 * rms:
        raise ValueError(f"decay amplitude {amplitude} is not above 3x the residual rms {rms}")
    return math.exp(-rate), float(e_inf)


def bandwidth_3db(a, f_ref):
    """-3 dB frequency of H(z) = (1-a) z^-1 / (1 - a z^-1) sampled at f_ref."""
    a = _number("a", a)
    f_ref = _number("f_ref", f_ref, positive=True)
    if not 0 < a < 1:
        raise ValueError(f"a must lie in (0, 1), got {a}")
    cosine = (1 + a * a - 2 * (1 - a) ** 2) / (2 * a)

    # Below a = 3 - 2 sqrt(2) the gain stays above -3 dB up to f_ref / 2.
    if cosine < -1:
        raise ValueError(f"a = {a} gives no -3 dB point below f_ref / 2")
    return math.acos(min(cosine, 1.0)) * f_ref / (2 * math.pi)


def settled(errors, count, pp_limit, mean_limit):
    """Lock test on the last count cycles: peak-to-peak below pp_limit and |mean| below mean_limit."""
    pp_limit = _number("pp_limit", pp_limit, positive=True)
    mean_limit = _number("mean_limit", mean_limit, positive=True)
    recent = window(errors, count)
    return bool(peak_to_peak(recent) < pp_limit and abs(float(recent.mean())) < mean_limit)
