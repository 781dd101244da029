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


def _waveform(time, values, name="values"):
    time = _increasing("time", time, 2)
    values = _series(name, values, 2)
    if values.size != time.size:
        raise ValueError(f"time has {time.size} samples but {name} has {values.size}")
    return time, values


def _span(time, start, stop):
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window [{start}, {stop}] is empty or outside [{time[0]}, {time[-1]}]")
    return start, stop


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


def detector_errors(time, ref, fb, level, period):
    """Reference edges and the signed error fb - ref of each (positive = feedback late).

    Both waveforms are read on their rising crossings of level.
    """
    ref_edges = crossings(time, ref, level, "rise")
    fb_edges = crossings(time, fb, level, "rise")
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise ValueError("the reference or the feedback has no rising edge")
    return paired_reference(ref_edges, fb_edges, period), pair_edges(ref_edges, fb_edges, period)


def first_after(times, start):
    """First edge time later than start, NaN when no edge follows it."""
    times = _increasing("times", times)
    start = _number("start", start)
    later = times[times > start]
    return float(later[0]) if later.size else math.nan


def time_to_next(now, first, period):
    """Time from now to the next event of a train at first + n period, in (0, period]."""
    now = _number("now", now)
    first = _number("first", first)
    period = _number("period", period, positive=True)
    wait = (first - now) % period
    return float(wait if wait > 0 else period)


def step_ratio(step, error, gain):
    """A control step over gain times the error that caused it (1 for an exact step, negative for a wrong sign)."""
    step = _number("step", step)
    error = _number("error", error)
    gain = _number("gain", gain, positive=True)
    if error == 0:
        raise ValueError("the error is zero, so no step is expected")
    return step / (gain * error)


def window_delays(launch_times, arrive_times, windows):
    """Delay from the first launch edge in each (start, stop) window to the next arrival in it."""
    launch = _increasing("launch_times", launch_times)
    arrive = _increasing("arrive_times", arrive_times)
    if windows is None or len(windows) == 0:
        raise ValueError("windows are missing")

    delays = []
    for number, bounds in enumerate(windows):
        start, stop = (_number(f"window {number}", value) for value in bounds)
        if stop <= start:
            raise ValueError(f"window {number} is empty")
        sent = launch[(launch >= start) & (launch < stop)]
        if sent.size == 0:
            raise ValueError(f"window {number} holds no launch edge")
        received = arrive[(arrive > sent[0]) & (arrive < stop)]
        if received.size == 0:
            raise ValueError(f"window {number} holds no arrival after its launch edge")
        delays.append(received[0] - sent[0])
    return np.array(delays)


def rise_time(time, volts, low, high, start):
    """From the first rising crossing of low after start to the next rising crossing of high."""
    low = _number("low", low)
    high = _number("high", high)
    start = _number("start", start)
    if high <= low:
        raise ValueError(f"high level {high} is not above low level {low}")
    lower = crossings(time, volts, low, "rise")
    upper = crossings(time, volts, high, "rise")

    lower = lower[lower >= start]
    if lower.size == 0:
        raise ValueError(f"no rising edge through {low} after {start}")
    upper = upper[upper > lower[0]]
    if upper.size == 0:
        raise ValueError(f"the edge never reaches {high}")
    return float(upper[0] - lower[0])


def runt_count(time, volts, vdd, start, min_width):
    """Pulses narrower than min_width, plus excursions that leave a rail and return to it.

    Counting starts at start. An excursion counts when the signal leaves the
    20 % or 80 % rail band and comes back to that rail without crossing
    mid-rail.
    """
    time, volts = _waveform(time, volts, "volts")
    vdd = _number("vdd", vdd, positive=True)
    start = _number("start", start)
    min_width = _number("min_width", min_width, positive=True)
    keep = time >= start
    time, volts = time[keep], volts[keep]

    edges = np.sort(np.concatenate((crossings(time, volts, vdd / 2, "rise"),
                                    crossings(time, volts, vdd / 2, "fall"))))
    narrow = int(np.sum(np.diff(edges) < min_width))

    partial, state, left = 0, None, False
    for value in volts:
        if value < 0.2 * vdd:
            if state == "low" and left:
                partial += 1
            state, left = "low", False
        elif value > 0.8 * vdd:
            if state == "high" and left:
                partial += 1
            state, left = "high", False
        elif state == "low" and value > 0.5 * vdd:
            state = "rising"
        elif state == "high" and value < 0.5 * vdd:
            state = "falling"
        elif state in ("low", "high"):
            left = True
    return narrow + partial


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


# ---------------- levels and settling ----------------

def flags_held(time, signals, times, vdd, high):
    """True when every signal reads high (or low, for high=False) at every one of times."""
    time = _increasing("time", time, 2)
    times = _increasing("times", times)
    if signals is None or len(signals) == 0:
        raise ValueError("signals are missing")
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError(f"read times leave the record [{time[0]}, {time[-1]}]")
    vdd = _number("vdd", vdd, positive=True)
    for k, values in enumerate(signals):
        _, values = _waveform(time, values, f"signal {k}")
        above = np.interp(times, time, values) > vdd / 2
        if not np.all(above == bool(high)):
            return False
    return True


def drift(values):
    """Change over a series from its least-squares line, last item against the first."""
    values = _series("values", values, 3)
    return least_squares_slope(values) * (values.size - 1)


def logic_level(time, volts, when, vdd):
    """1 when volts is above vdd/2 at time when, else 0."""
    time, volts = _waveform(time, volts, "volts")
    when = _number("when", when)
    vdd = _number("vdd", vdd, positive=True)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when} is outside [{time[0]}, {time[-1]}]")
    return int(np.interp(when, time, volts) > vdd / 2)


def operating_point(wave, nodes):
    """First sample of each named column, keyed by the name it is given."""
    point = {}
    for name, column in nodes.items():
        if column not in wave:
            raise ValueError(f"no column {column}")
        values = np.asarray(wave[column], dtype=float)
        if values.size == 0 or not np.isfinite(values[0]):
            raise ValueError(f"no finite first value in {column}")
        point[name] = float(values[0])
    return point


def mean_over(time, values, start, stop):
    """Time average of a sampled signal over [start, stop], trapezoidal."""
    time, values = _waveform(time, values)
    start, stop = _span(time, start, stop)
    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(points, time, values), points) / (stop - start))


def time_all_high(time, signals, level, start, stop):
    """Time within [start, stop] during which every signal is above level.

    Signals share the time axis and are taken as linear between samples. Each
    sample interval adds the part where all of them sit above level.
    """
    time = _increasing("time", time, 2)
    if signals is None or len(signals) == 0:
        raise ValueError("signals are missing")
    signals = [_waveform(time, values, f"signal {k}")[1] for k, values in enumerate(signals)]
    level = _number("level", level)
    start, stop = _span(time, start, stop)

    points = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    left, right = points[:-1], points[1:]
    begin, end = left.copy(), right.copy()
    for values in signals:
        v0 = np.interp(left, time, values) - level
        v1 = np.interp(right, time, values) - level
        crossing = left + v0 / np.where(v0 == v1, 1.0, v0 - v1) * (right - left)
        begin = np.where((v0 <= 0) & (v1 > 0), np.maximum(begin, crossing), begin)
        end = np.where((v0 > 0) & (v1 <= 0), np.minimum(end, crossing), end)
        end = np.where((v0 <= 0) & (v1 <= 0), begin, end)
    return float(np.sum(np.clip(end - begin, 0.0, None)))


def settle_time(time, signals, band):
    """First sample time after which every signal stays within band of its own last value."""
    time = _increasing("time", time, 2)
    if signals is None or len(signals) == 0:
        raise ValueError("signals are missing")
    band = _number("band", band, positive=True)

    last = time[0]
    for k, values in enumerate(signals):
        _, values = _waveform(time, values, f"signal {k}")
        outside = np.flatnonzero(np.abs(values - values[-1]) > band)
        if outside.size:
            last = max(last, time[outside[-1] + 1])
    return float(last)


def step_after_edge(time, values, edges, start, delay):
    """Change of values from start to delay after the first edge later than start."""
    time, values = _waveform(time, values)
    start = _number("start", start)
    delay = _number("delay", delay)
    if delay < 0:
        raise ValueError(f"delay must not be negative, got {delay}")
    if not time[0] <= start <= time[-1]:
        raise ValueError(f"start {start} is outside [{time[0]}, {time[-1]}]")
    edge = first_after(edges, start)
    if math.isnan(edge):
        raise ValueError(f"no edge after {start}")
    if edge + delay > time[-1]:
        raise ValueError("the record ends before the step is complete")
    return float(np.interp(edge + delay, time, values) - np.interp(start, time, values))


# ---------------- tuning curves ----------------

def _curve(x, y):
    x = _increasing("x", x, 3)
    y = _series("y", y, 3)
    if y.size != x.size:
        raise ValueError(f"x has {x.size} points but y has {y.size}")
    if np.any(y <= 0):
        raise ValueError("y must be positive to take its logarithm")
    return x, y


def log_slope(x, y, at):
    """d ln(y)/dx at x = at, from the quadratic through the three points nearest to at."""
    x, y = _curve(x, y)
    at = _number("at", at)
    if not x[0] <= at <= x[-1]:
        raise ValueError(f"{at} is outside [{x[0]}, {x[-1]}]")
    nearest = np.argsort(np.abs(x - at), kind="stable")[:3]
    coeff = np.polyfit(x[nearest], np.log(y[nearest]), 2)
    return float(2 * coeff[0] * at + coeff[1])


def control_at_delay(control, delay, target):
    """Control value where a falling delay curve meets target, None when target is off the curve.

    ln(delay) is interpolated linearly between the points.
    """
    control, delay = _curve(control, delay)
    target = _number("target", target, positive=True)
    log_delay = np.log(delay)
    if np.any(np.diff(log_delay) >= 0):
        raise ValueError("delay does not fall steadily with control")
    if not log_delay[-1] <= math.log(target) <= log_delay[0]:
        return None
    return float(np.interp(-math.log(target), -log_delay, control))


def line_gains(control, delays, low, high):
    """-d ln(delay)/d control of every band (rows of delays) at low and at high."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] < 1:
        raise ValueError(f"delays must be bands x points, got shape {delays.shape}")
    return np.array([[-log_slope(control, row, low), -log_slope(control, row, high)] for row in delays])


def nearest_band(control, delays, target, centre):
    """(band, control) of the band whose control for delay target lies nearest centre.

    Raises when no band reaches target inside the swept control range.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 2 or delays.shape[0] < 1:
        raise ValueError(f"delays must be bands x points, got shape {delays.shape}")
    centre = _number("centre", centre)
    found = []
    for band, row in enumerate(delays):
        value = control_at_delay(control, row, target)
        if value is not None:
            found.append((abs(value - centre), band, value))
    if not found:
        raise ValueError(f"no band reaches a delay of {target} inside the control range")
    _, band, value = min(found)
    return band, value


def trim_figures(delays, step):
    """Slope and reach of a trim from line delays at mid, low end, mid - step, mid + step, high end.

    A higher trim speeds the line, so the slope is the delay lost per unit of trim.
    """
    delays = _series("delays", delays, 5)
    if delays.size != 5:
        raise ValueError(f"need five delays, got {delays.size}")
    step = _number("step", step, positive=True)
    return {"slope": float((delays[2] - delays[3]) / (2 * step)),
            "slow": float(delays[1] - delays[0]),
            "fast": float(delays[0] - delays[4])}


def least_overlap_pct(low, high):
    """Smallest overlap of neighbouring ranges [low, high], in % of the narrower of the two."""
    low = _series("low", low, 2)
    high = _series("high", high, 2)
    if high.size != low.size:
        raise ValueError(f"low has {low.size} ranges but high has {high.size}")
    if np.any(high <= low):
        raise ValueError("every range needs high above low")
    shared = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    narrow = np.minimum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(100 * shared / narrow))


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
DECAY_GRID   = np.linspace(0.005, 0.995, 199)
DECAY_MISFIT = 0.1    # of the fitted step


def mean_spacing_error(intervals, period):
    """Worst |mean interval - period/8| over the eight phases, from a cycles x 8 array."""
    intervals = np.asarray(intervals, dtype=float)
    period = _number("period", period, positive=True)
    if intervals.ndim != 2 or intervals.shape[1] != 8 or intervals.shape[0] < 1:
        raise ValueError(f"intervals must be cycles x 8, got shape {intervals.shape}")
    if not np.all(np.isfinite(intervals)):
        raise ValueError("intervals hold non-finite values")
    return float(np.abs(intervals.mean(axis=0) - period / 8).max())


def insertion_delay(edge_lists, ref_times, period):
    """Mean delay of P(k) edges after the nearest reference edge, less k T/8, over all phases."""
    period = _number("period", period, positive=True)
    if edge_lists is None or len(edge_lists) != 8:
        raise ValueError("insertion_delay needs the edge times of eight phases")
    ref_times = _increasing("ref_times", ref_times, minimum=2)
    delays = []
    for k, edges in enumerate(edge_lists):
        shifted = _increasing(f"phase {k} edges", edges) - k * period / 8
        nearest = ref_times[np.abs(shifted[:, None] - ref_times[None, :]).argmin(axis=1)]
        delays.append(np.mean(shifted - nearest))
    return float(np.mean(delays))


def step_decay(errors, floor, skip=1, minimum=8):
    """Decay a cycle of a sampled first-order step response, fitted by least squares.

    errors[skip:] is fitted as final + step a^n over the whole record, so a
    static offset drops out and an alternating disturbance averages away. The
    first cycle is left out by default because it holds the detector's start
    rather than the loop's decay. The fitted step must exceed floor and the
    fit must follow the record to a tenth of the step.
    """
    errors = _series("errors", errors, minimum=2)
    floor = _number("floor", floor, positive=True)
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 0:
        raise ValueError(f"skip must be a whole number of cycles, got {skip!r}")
    minimum = _count("minimum", minimum)
    record = errors[skip:]
    if record.size < minimum:
        raise ValueError(f"{record.size} cycles after the first {skip}, need {minimum} to fit a decay")
    cycles = np.arange(record.size)

    def misfit(decay):
        rows = np.column_stack((np.ones(record.size), decay ** cycles))
        coefficients, *_ = np.linalg.lstsq(rows, record, rcond=None)
        residual = record - rows @ coefficients
        return float(residual @ residual), float(coefficients[1])

    # coarse grid, then a golden-section search between the best point's neighbours
    scores = [misfit(decay)[0] for decay in DECAY_GRID]
    best = int(np.argmin(scores))
    if best in (0, DECAY_GRID.size - 1):
        raise ValueError(f"error does not decay: the best fit sits at the grid's end, {DECAY_GRID[best]}")
    low, high = DECAY_GRID[best - 1], DECAY_GRID[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if misfit(left)[0] < misfit(right)[0]:
            high = right
        else:
            low = left
    decay = (low + high) / 2

    squares, step = misfit(decay)
    if abs(step) < floor:
        raise ValueError(f"the fitted step {step:.3e} is below the floor {floor:.3e}")
    if math.sqrt(squares / record.size) > DECAY_MISFIT * abs(step):
        raise ValueError(f"the record does not follow one decay: rms misfit "
                         f"{math.sqrt(squares / record.size):.3e} against a step of {step:.3e}")
    return float(decay)


def control_slope(errors, control, skip=1, minimum=5):
    """Change of a control voltage over a cycle per unit of that cycle's phase
    error, fitted by least squares with an intercept for leakage.

    The control is read at each reference edge. A late feedback edge pumps
    after that read and an early one before it, so a late cycle's step is
    control[n+1] - control[n] and an early one's control[n] - control[n-1].
    Only cycles whose error has the sign of errors[skip] are fitted, because
    a late cycle followed by an early one would share a step.
    """
    errors = _series("errors", errors, minimum=3)
    control = _series("control", control, minimum=3)
    if control.size != errors.size:
        raise ValueError(f"errors has {errors.size} items but control has {control.size}")
    if isinstance(skip, bool) or not isinstance(skip, (int, np.integer)) or skip < 1:
        raise ValueError(f"skip must be a whole number of cycles from 1, got {skip!r}")
    minimum = _count("minimum", minimum)
    if errors.size < skip + 2 or errors[skip] == 0:
        raise ValueError("no error to take the sign of")

    late = errors[skip] > 0
    cycles = np.arange(skip, errors.size - 1 if late else errors.size)
    cycles = cycles[np.sign(errors[cycles]) == np.sign(errors[skip])]
    if cycles.size < minimum:
        raise ValueError(f"{cycles.size} cycles with the first error's sign, need {minimum}")
    steps = control[cycles + 1] - control[cycles] if late else control[cycles] - control[cycles - 1]
    if np.ptp(errors[cycles]) <= 0:
        raise ValueError("the errors do not vary, so no slope can be fitted")
    slope, _ = np.polyfit(errors[cycles], steps, 1)
    return float(slope)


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


# ---------------- pump and detector ----------------

def worst_mismatch_pct(up, dn):
    """Largest |up - dn| over their mean, in %, across matching points."""
    up = _series("up", up)
    dn = _series("dn", dn)
    if up.size != dn.size:
        raise ValueError(f"up has {up.size} points but dn has {dn.size}")
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("currents must be positive magnitudes")
    return float(np.max(np.abs(up - dn) / (0.5 * (up + dn))) * 100)


def small_offset_gain_ratio(early_small, aligned, late_small, small, early_big, late_big, big):
    """Least one-sided gain at +/-small over the gain across +/-big, from mean pump currents.

    A dead zone reads near 0 on the side where it lies, and a linear detector
    reads 1 on both sides.
    """
    values = [_number(name, value) for name, value in (
        ("early_small", early_small), ("aligned", aligned), ("late_small", late_small),
        ("early_big", early_big), ("late_big", late_big))]
    early_small, aligned, late_small, early_big, late_big = values
    small = _number("small", small, positive=True)
    big = _number("big", big, positive=True)
    if big <= small:
        raise ValueError("the big offset must exceed the small one")
    slope = (late_big - early_big) / (2 * big)
    if slope <= 0:
        raise ValueError(f"the detector's gain across +/-{big} is not positive")
    late = (late_small - aligned) / small
    early = (aligned - early_small) / small
    return float(min(late, early) / slope)


def flag_errors(observed, expected):
    """Number of flags whose reading differs from the expected level."""
    if not expected:
        raise ValueError("expected flags are missing")
    if observed is None or set(observed) != set(expected):
        raise ValueError(f"flags {sorted(observed or [])} differ from {sorted(expected)}")
    for name, value in observed.items():
        if value not in (0, 1):
            raise ValueError(f"flag {name} reads {value!r}, not 0 or 1")
    return sum(int(observed[name] != expected[name]) for name in expected)


# ---------------- held values and updates ----------------

def update_sample_times(time, update, level, after, lead, margin, minimum):
    """Times to read held values, lead before each rising update edge later than after.

    The record end is added as a last sample when the final update pulse has
    fallen more than margin before it.
    """
    time, update = _waveform(time, update, "update")
    level = _number("level", level)
    after = _number("after", after)
    lead = _number("lead", lead)
    margin = _number("margin", margin)
    minimum = _count("minimum", minimum)
    if lead < 0 or margin < 0:
        raise ValueError("lead and margin must not be negative")

    rises = crossings(time, update, level, "rise")
    rises = rises[rises > after]
    falls = crossings(time, update, level, "fall")
    times = rises - lead
    if rises.size and falls.size and falls[-1] > rises[-1] and time[-1] - falls[-1] > margin:
        times = np.append(times, time[-1])
    if times.size < minimum:
        raise ValueError(f"only {times.size} samples after {after}, need {minimum}")
    if times[0] < time[0]:
        raise ValueError("the first sample falls before the record starts")
    return times


def sample_at(time, values, times):
    """values interpolated at each of times, which must lie inside the record."""
    time, values = _waveform(time, values)
    times = _increasing("times", times)
    if times[0] < time[0] or times[-1] > time[-1]:
        raise ValueError(f"sample times leave the record [{time[0]}, {time[-1]}]")
    return np.interp(times, time, values)


def least_squares_slope(values):
    """Least-squares slope of values against their index, the mean change per step."""
    values = _series("values", values, 3)
    return float(np.polyfit(np.arange(values.size), values, 1)[0])


def final_step(values):
    """Change from the second-last to the last value."""
    values = _series("values", values, 2)
    return float(values[-1] - values[-2])


def worst_magnitude(values):
    """Largest |value|."""
    values = _series("values", values)
    return float(np.max(np.abs(values)))


def differential_gain(plus, minus, stimulus):
    """Mean of plus - minus per unit of a differential stimulus."""
    plus = _series("plus", np.atleast_1d(plus))
    minus = _series("minus", np.atleast_1d(minus))
    if minus.size not in (1, plus.size):
        raise ValueError(f"plus has {plus.size} values but minus has {minus.size}")
    stimulus = _number("stimulus", stimulus)
    if stimulus == 0:
        raise ValueError("stimulus must not be zero")
    return float(np.mean(plus - minus)) / stimulus


def common_mode(series, reference):
    """Mean of several equally long series, item by item, less reference."""
    if series is None or len(series) == 0:
        raise ValueError("series are missing")
    rows = [_series(f"series {k}", values) for k, values in enumerate(series)]
    if len({row.size for row in rows}) != 1:
        raise ValueError("series differ in length")
    reference = _number("reference", reference)
    return np.mean(rows, axis=0) - reference


def fit_geometric_approach(values):
    """Fit of x[n+1] - x[n] = gain * (rest - x[n]), returning (gain, rest).

    The step is fitted as a straight line in x[n] by least squares. rest is NaN
    when gain is not positive, because the series then has no point it is
    pulled towards.
    """
    values = _series("values", values, 4)
    start = values[:-1]
    if np.ptp(start) == 0:
        raise ValueError("values do not move, nothing to fit")
    b, a = np.polyfit(start, np.diff(values), 1)
    return float(-b), float(-a / b) if b < 0 else math.nan


def decay_per_step(values):
    """1 - a for a series whose magnitude falls as a^n, from its first and last values.

    The series must keep one sign, because a zero crossing would make the
    magnitude fall and rise again.
    """
    values = _series("values", values, 3)
    if np.any(values == 0) or not (np.all(values > 0) or np.all(values < 0)):
        raise ValueError("values must keep one sign and never be zero")
    return 1.0 - float(np.exp(np.mean(np.diff(np.log(np.abs(values))))))


def settle_cycles(gain, residual, cycles_per_update):
    """Cycles until an error falls below residual of its start, at gain per update.

    An error left by one update is (1 - gain) times the one before it. The
    result is infinite when |1 - gain| is 1 or more.
    """
    gain = _number("gain", gain)
    residual = _number("residual", residual)
    cycles_per_update = _count("cycles_per_update", cycles_per_update)
    if not 0 < residual < 1:
        raise ValueError(f"residual must lie in (0, 1), got {residual}")

    decay = abs(1.0 - gain)
    if decay >= 1.0:
        return math.inf
    if decay == 0.0:
        return cycles_per_update
    return math.ceil(math.log(residual) / math.log(decay)) * cycles_per_update


# ---------------- clock phases ----------------

def pulse_edges(time, volts, level, start):
    """Rising edges after start and the falling edges after the first of them."""
    rises = crossings(time, volts, level, "rise")
    falls = crossings(time, volts, level, "fall")
    start = _number("start", start)
    rises = rises[rises > start]
    if rises.size == 0:
        raise ValueError(f"no rising edge after {start}")
    return rises, falls[falls > rises[0]]


def pulse_widths(rises, falls):
    """High time of each pulse, pairing every rise with the fall that follows it.

    Edges must alternate, starting with a rise. A last rise without its fall
    is left out.
    """
    rises = _increasing("rises", rises)
    falls = _increasing("falls", falls)
    if not rises.size - 1 <= falls.size <= rises.size:
        raise ValueError(f"{rises.size} rises cannot pair with {falls.size} falls")
    paired = rises[:falls.size]
    following = np.append(rises[1:], math.inf)[:falls.size]
    if np.any(falls <= paired) or np.any(falls >= following):
        raise ValueError("rises and falls do not alternate")
    return falls - paired


def period_and_duty(rises, falls):
    """Mean period of the rises and mean high time as % of it, every rise paired with its fall."""
    rises = _increasing("rises", rises, 2)
    widths = pulse_widths(rises, falls)
    period = float(np.mean(np.diff(rises)))
    return period, float(100 * np.mean(widths) / period)


def lag_after(edges, reference, skip_early=False):
    """Time from the latest earlier reference edge to each edge.

    Edges that come before every reference edge raise, or are dropped when
    skip_early is set.
    """
    edges = _series("edges", edges)
    reference = _increasing("reference", reference)
    skip_early = bool(skip_early)
    index = np.searchsorted(reference, edges, side="left") - 1
    if skip_early:
        edges, index = edges[index >= 0], index[index >= 0]
        if edges.size == 0:
            raise ValueError("no edge comes after a reference edge")
    elif np.any(index < 0):
        raise ValueError("an edge comes before every reference edge")
    return edges - reference[index]
