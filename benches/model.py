#!/usr/bin/env python3
# ------------------------------------------------------------------
# model.py  Block measurements, model fit and model runs
# ------------------------------------------------------------------
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import clocks  # noqa: E402
import eqcheck  # noqa: E402
import jitter  # noqa: E402
import measure  # noqa: E402
import modelfit  # noqa: E402
import pump  # noqa: E402
import spicerun as sr  # noqa: E402
import tune  # noqa: E402

ROOT = sr.ROOT
FILE_LIST = ROOT / "model" / "rxdll.f"
TESTBENCH = ROOT / "model" / "tb_model.sv"

# ---------------- plan ----------------
TARGETS = (1.6e9, 2.0e9, 2.4e9)
DUTY = 0.5
DUTY_END = 0.505             # input duty at the range ends
TUNE_POINTS = (-1.4, -0.47, 0.47, 1.4)   # vctrl in half windows from vmid
EDGE_INSET = 0.05            # lock this far inside the band's span, of the span
STANDBY = 10e-6              # the datasheet's longest standby
TRIM_ENDS = ("low", "high")
RELOCK_RESULTS = ("relock_cycles", "relock_lock_cycles", "relock_equalised", "standby_droop_v",
                  "trim_droop_v", "wake_interval_s")
STEP = 40e-12
STEP_CYCLES = 100
STEP_FLOOR = 1e-12
SETTLED_CYCLES = 16
LONG_TIME = 20e-6            # at 125 C, where leakage is largest
SHORT_TIME = 5e-6
START_PHASES = 8

# ---------------- pump runs ----------------
PUMP_PERIOD = 500e-12
PUMP_CYCLES = 6
PUMP_SETTLE = 3
PRESET_STOP = 40e-9
PRESET_OFFSET = 0.05         # V below vlo at the preset's start
CAP_ENABLE = 5e-9            # after the pump's bias has settled from zero
CAP_EDGE = 6e-9
CAP_SKIP = 0.15e-9
CAP_STOP = 0.65e-9
CAP_BELOW = 0.03

# ---------------- line load on vctrl ----------------
LOAD_DECK = Path(__file__).resolve().with_name("vctrl_load.sp")
LOAD_INCLUDES = ["spice/rxdll.sp", sr.LANE_LOAD]
LOAD_STEP = 10e-3            # vctrl step, centred on the lock point
LOAD_EDGE = 20e-12
LOAD_STEPS = 200             # time steps a reference period
LOAD_BEFORE = 3              # periods from the start to the measuring period before the step
LOAD_AFTER = 1               # periods from the step to the measuring period after it
LOAD_BAND = 0                # without a lock point: the fastest band, which runs at every corner

# ---------------- equaliser run ----------------
EQ_STOP = "10.4n"
EQ_CM_STEP = 0.04
EQ_FIRST = 1e-9
EQ_SAMPLES = 3

# ---------------- trims in standby ----------------
STANDBY_DECK = Path(__file__).resolve().with_name("standby.sp")
STANDBY_FIRST = 10e-9        # bias and internal nodes settle from zero
STANDBY_EDGE = 20e-12
STANDBY_PRESET_TIME = 80e-9
STANDBY_STEP = 0.2e-9
STANDBY_START_STEP = 10e-12  # first step from zero under uic
STANDBY_LONG_STEP = 20e-9
STANDBY_MEAN = 0.18          # mean bus during updates, where standby leaves it
STANDBY_CLOSED = 0.1

# ---------------- monitor sweep ----------------
MONITOR_OFFSETS = np.arange(-24, 25, 4) * 1e-12
MONITOR_LEAD = 2


def note(text):
    print(text, file=sys.stderr)


# ==================================================================
# Block measurements
# ==================================================================

def measure_levels(env):
    """vlo, vmid and vhi from the loop filter's divider."""
    _, wave, cpu = pump.simulate(env, "levels", pump.stimulus(), pump.first_guess(env["vdd"]))
    return tuple(float(wave[n][0]) for n in ("v(vlo)", "v(vmid)", "v(vhi)")), cpu


def measure_line(env, levels):
    """Stage delay against vctrl for every band, and the trim's reach and slope."""
    vlo, vmid, vhi = levels
    half = (vhi - vlo) / 2
    volts = np.array([vmid + p * half for p in TUNE_POINTS])
    settings = [dict(band=b, vctrl=v, trim_r=env["vdd"] / 2) for b in range(modelfit.BANDS) for v in volts]
    segments, data, cpu = tune.simulate(env, settings, "model_tune")
    delays = tune.stage_delays(data, segments, env["vdd"]).reshape(modelfit.BANDS, volts.size) * 1e-12

    # trims at the 2 GHz lock point, read on the whole line
    band = modelfit.search_band(volts, delays, vmid, 2.0e9 / (2 * DUTY))
    vlock = measure.control_at_delay(volts, delays[band], 1 / (8 * 2.0e9))
    if vlock is None:
        raise sr.SimulationError(f"band {band} does not reach 2 GHz inside the table")
    vdd, step = env["vdd"], tune.TRIM_STEP
    trims = [0.5 * vdd, tune.TRIM_LOW * vdd, 0.5 * vdd - step, 0.5 * vdd + step, tune.TRIM_HIGH * vdd]
    settings = [dict(band=band, vctrl=vlock, trim_r=t) for t in trims]
    tsegments, tdata, tcpu = tune.simulate(env, settings, "model_trim")
    line = 4 * tune.stage_delays(tdata, tsegments, vdd) * 1e-12
    slope = (line[2] - line[3]) / (2 * step * 1e3)
    reach = min(line[1] - line[0], line[0] - line[4])
    if slope <= 0 or reach <= 0:
        raise sr.SimulationError(f"trim_r slows the line the wrong way ({slope:.3e} s/mV)")
    return volts, delays, slope, reach, cpu + tcpu


def measure_band(env, band, volts):
    """Stage delay of one band at each of volts."""
    settings = [dict(band=band, vctrl=v, trim_r=env["vdd"] / 2) for v in volts]
    segments, data, cpu = tune.simulate(env, settings, f"model_band{band}")
    return tune.stage_delays(data, segments, env["vdd"]) * 1e-12, cpu


def measure_pump(env, vmid):
    """Pump currents at vmid, net charge and overlap with aligned inputs."""
    cpu_total, figures = 0.0, {}
    for side, key, sign in (("ref", "icp_up", 1), ("fb", "icp_dn", -1)):
        _, wave, cpu = pump.simulate(env, f"model_hold_{key}", pump.hold_case(side, vmid),
                                     pump.first_guess(env["vdd"]))
        cpu_total += cpu
        figures[key] = sign * measure.mean_over(wave["time"], wave["icp"], 0.6 * pump.HOLD, pump.HOLD)

    stop = pump.FIRST + (PUMP_CYCLES + 0.5) * PUMP_PERIOD
    params = pump.stimulus(ref_td=pump.FIRST, ref_pw=PUMP_PERIOD / 2 - pump.EDGE, ref_per=PUMP_PERIOD,
                           fb_td=pump.FIRST, fb_pw=PUMP_PERIOD / 2 - pump.EDGE, fb_per=PUMP_PERIOD,
                           tstop=stop, tmax=2e-12, vc=vmid)
    _, wave, cpu = pump.simulate(env, "model_aligned", params, pump.first_guess(env["vdd"]))
    cpu_total += cpu
    start = pump.FIRST + PUMP_SETTLE * PUMP_PERIOD - PUMP_PERIOD / 4
    end = start + (PUMP_CYCLES - PUMP_SETTLE) * PUMP_PERIOD
    figures["qnet"] = measure.mean_over(wave["time"], wave["icp"], start, end) * PUMP_PERIOD
    both = measure.time_all_high(wave["time"], [wave["v(up)"], wave["v(dn)"]], env["vdd"] / 2, start, end)
    figures["pfd_overlap"] = both / (PUMP_CYCLES - PUMP_SETTLE)
    for key in ("icp_up", "icp_dn"):
        if figures[key] <= 0:
            raise sr.SimulationError(f"{key} flows the wrong way: {figures[key]:.3e} A")
    return figures, cpu_total


def _pump_variant(env, name, edit):
    """The pump deck with its text changed by edit, composed for this corner."""
    text = edit(pump.DECK.read_text())
    workdir = env["dir"] / name
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.in.sp"
    path.write_text(text)
    return path


def _replace_once(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise sr.SimulationError(f"pump.sp has no single line matching {pattern}")
    return text


def measure_leak(env, levels):
    """Current into vctrl with the pump parked, at vlo, vmid and vhi; the worst with its sign."""
    def edit(text):
        return _replace_once(text, r"^(wrdata pump\.dat .*)$", r"\1 i(vvc)")

    deck = _pump_variant(env, "model_leak", edit)
    currents, cpu_total = [], 0.0
    for tag, level in zip(("lo", "mid", "hi"), levels):
        params = {**pump.stimulus(vc=level, tstop=0.2e-9), **pump.first_guess(env["vdd"])}
        text = sr.compose(deck, env["header"], env["netlist"], params=params)
        workdir = env["dir"] / f"model_leak_{tag}"
        _, cpu = sr.run(text, workdir, f"leak_{tag}")
        cpu_total += cpu
        wave = sr.read_wrdata(workdir / "pump.dat", ["i(vvc)"])
        # i(vvc) flows from vctrl into the holding source, so it is what the
        # circuit pushes into vctrl.
        currents.append(float(wave["i(vvc)"][-1]))
    return modelfit.worst_signed(currents), currents, cpu_total


def measure_filter_cap(env, levels):
    """Filter capacitance from the slope of vctrl, floating, under the held up current."""
    _, vmid, _ = levels
    deck = pump.startup_deck(env["dir"] / "model_cap")
    params = pump.stimulus(en_on=CAP_ENABLE, ref_td=CAP_EDGE, vc=vmid - CAP_BELOW,
                           tstop=CAP_EDGE + CAP_STOP, tmax=10e-12)
    _, wave, cpu = pump.simulate(env, "model_cap", params, pump.first_guess(env["vdd"]), deck)
    start, stop = CAP_EDGE + CAP_SKIP, CAP_EDGE + CAP_STOP
    return modelfit.capacitance(wave["time"], wave["v(vctrl)"], wave["icp"], start, stop), cpu


def step_capacitance(time, volts, current, before, after, period):
    """Capacitance of a periodically switching load from the charge that
    current delivers across a step of volts: the change of the mean charge
    over one period, before and after the step, over the change of the mean
    of volts. The mean current of the period before the step (gate leakage)
    is taken out of the charge."""
    time, volts = measure._waveform(time, volts, "volts")
    _, current = measure._waveform(time, current, "current")
    period = measure._number("period", period, positive=True)
    before = measure._number("before", before)
    after = measure._number("after", after)
    if before + period > after:
        raise ValueError("the measuring periods before and after the step overlap")
    measure._span(time, before, before + period)
    measure._span(time, after, after + period)

    # trapezoidal, as the integration, so that the step-to-step ringing of
    # trap on a capacitor fed by a source cancels in the charge
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    leak = measure.mean_over(time, current, before, before + period)
    charge = charge - leak * (time - time[0])

    change = measure.mean_over(time, volts, after, after + period) - \
        measure.mean_over(time, volts, before, before + period)
    if abs(change) < 1e-3:
        raise ValueError(f"the step moves the node by {change * 1e3:.3f} mV, less than 1 mV")
    moved = measure.mean_over(time, charge, after, after + period) - \
        measure.mean_over(time, charge, before, before + period)
    cap = moved / change
    if cap <= 0:
        raise ValueError(f"the load returns charge as the node rises ({moved:.3e} C for {change * 1e3:.2f} mV)")
    return float(cap)


def measure_line_load(env, band, vctrl, period):
    """Capacitance that the running line and the top level's wire add on
    vctrl, at one band and vctrl with the forwarded clock at period."""
    vdd = env["vdd"]
    before = LOAD_BEFORE * period
    step = before + period
    after = step + LOAD_AFTER * period
    params = {
        "tper": f"{period:.6e}", "tlead": f"{period / 2:.6e}",
        "tenable": f"{period:.6e}", "tstep": f"{step:.6e}", "tedge": f"{LOAD_EDGE:.6e}",
        "tstop": f"{after + period * 1.02:.6e}",
        "vc_low": f"{vctrl - LOAD_STEP / 2:.6f}", "vc_high": f"{vctrl + LOAD_STEP / 2:.6f}",
        "band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
    }
    workdir = env["dir"] / "model_line_load"

    def attempt(steps):
        text = sr.compose(LOAD_DECK, env["header"], env["netlist"], includes=LOAD_INCLUDES,
                          params={**params, "steps": steps})
        return sr.run(text, workdir, "vctrl_load")[1]

    cpu = sr.with_finer_step(attempt, LOAD_STEPS, "model: line load run")
    wave = sr.read_wrdata(workdir / "vctrl_load.dat", ["v(vctrl)", "i(vsense)", "v(p4)"])

    # the line must run through both measuring periods
    rises = measure.crossings(wave["time"], wave["v(p4)"], vdd / 2, "rise")
    for start in (before, after):
        if np.count_nonzero((rises >= start) & (rises < start + period)) != 1:
            raise sr.SimulationError(f"P4 does not rise once in the period from {start * 1e9:.3f} ns")
    cap = step_capacitance(wave["time"], wave["v(vctrl)"], wave["i(vsense)"], before, after, period)
    return cap, cpu


def cap_parts(env, levels, lock=None):
    """Filter capacitance on the pump deck and the line's load on vctrl at
    lock (band, vctrl, period). Without lock the line runs at vmid in band
    LOAD_BAND at 2 GHz."""
    filter_cap, cpu = measure_filter_cap(env, levels)
    band, vctrl, period = lock if lock is not None else (LOAD_BAND, levels[1], 1 / TARGETS[1])
    line_cap, line_cpu = measure_line_load(env, band, vctrl, period)
    total = filter_cap + line_cap
    note(f"filter capacitance {total * 1e12:.4f} pF: {filter_cap * 1e12:.4f} pF on the pump deck and "
         f"{line_cap * 1e12:.4f} pF of line load on vctrl ({100 * line_cap / total:.2f} % of C) in band {band} "
         f"at {vctrl:.4f} V and {1e-9 / period:.2f} GHz, {line_cpu:.1f} CPU s")
    return {"total": total, "filter": filter_cap, "line": line_cap, "band": band, "vctrl": vctrl,
            "cpu": cpu + line_cpu}


def measure_cap(env, levels, lock=None):
    """Capacitance on vctrl that the model takes, the line's load included."""
    parts = cap_parts(env, levels, lock)
    return parts["total"], parts["cpu"]


def measure_preset(env, levels):
    """Time constant of vctrl pulled to vmid by the preset switch."""
    vlo, vmid, _ = levels

    def edit(text):
        text = _replace_once(text, r"^vvc\s.*$", ".ic v(vctrl)={vc}")
        text = _replace_once(text, r"^vpre\s.*$", "vpre     preset 0      {vdd}")
        # under uic the nodeset would start the bias nodes at their guess
        text = _replace_once(text, r"^(\.nodeset .*)$", r"* \1")
        return _replace_once(text, r"^(\.tran .*)$", r"\1 uic")

    deck = _pump_variant(env, "model_preset", edit)
    params = pump.stimulus(vc=vlo - PRESET_OFFSET, tstop=PRESET_STOP, tmax=40e-12)
    text = sr.compose(deck, env["header"], env["netlist"], params=params)
    workdir = env["dir"] / "model_preset"
    _, cpu = sr.run(text, workdir, "preset")
    wave = sr.read_wrdata(workdir / "pump.dat", ["v(vctrl)"])
    if abs(wave["v(vctrl)"][-1] - vmid) > 0.02 * (vmid - vlo + PRESET_OFFSET):
        raise sr.SimulationError("vctrl is not preset to vmid by the end of the run")
    return modelfit.settle_tau(wave["time"], wave["v(vctrl)"]), cpu


def measure_equaliser(env):
    """Update gain per ps of interval error, sensing offset, common-mode pull and update period."""
    text = re.sub(r"(?m)^wrdata .*$", "wrdata eq_model.dat " + " ".join(eqcheck.SAVED),
                  eqcheck.DECK.read_text())
    for key, value in (("skew", f"{eqcheck.SKEW_PS}p"), ("preset_on", 0), ("cmstep", EQ_CM_STEP),
                       ("dstep", 0), ("tstop", EQ_STOP)):
        text, found = re.subn(rf"(?m)^\.param {key} +=.*$", f".param {key} = {value}", text)
        if found != 1:
            raise sr.SimulationError(f"eqcheck.sp has no .param {key}")
    workdir = env["dir"] / "model_eq"
    workdir.mkdir(parents=True, exist_ok=True)
    source = workdir / "eq_model.in.sp"
    source.write_text(text)
    _, cpu = sr.run(sr.compose(source, env["header"], env["netlist"], includes=[sr.LANE_LOAD]), workdir, "eq_model")
    data = sr.read_wrdata(workdir / "eq_model.dat", eqcheck.SAVED)

    vdd, time = env["vdd"], data["time"]
    times = measure.update_sample_times(time, data["v(phi2)"], vdd / 2, EQ_FIRST, eqcheck.SAMPLE_LEAD,
                                        eqcheck.END_MARGIN, EQ_SAMPLES)
    values = {name: measure.sample_at(time, data[f"v({name})"], times) for name in eqcheck.TRIMS}
    moves = {name: measure.least_squares_slope(values[name]) * 1e3 for name in eqcheck.TRIMS}
    common = sum(moves.values()) / len(moves)
    per_ps = measure.differential_gain(moves[eqcheck.LONG], common, eqcheck.SKEW_PS)
    untouched = [moves[n] - common for n in eqcheck.TRIMS if n not in (eqcheck.LONG, eqcheck.SHORT)]
    offset_ps = measure.worst_magnitude(untouched) / per_ps if per_ps > 0 else math.nan
    mean = measure.common_mode([values[name] for name in eqcheck.TRIMS], vdd / 2)
    cm_gain = modelfit.approach_gain(mean)
    rises = measure.crossings(time, data["v(phi2)"], vdd / 2, "rise")
    cycles = modelfit.update_cycles(rises, eqcheck.TREF)
    if per_ps <= 0:
        raise sr.SimulationError(f"the equaliser moves the long interval's trim the wrong way ({per_ps:.3f} mV/ps)")
    count = eqcheck.transistor_count(env)
    return {"per_ps": per_ps, "offset_ps": offset_ps, "cm_gain": cm_gain, "cycles": cycles}, cpu, count


def loop_params(vdd, volts, band_delays, pumped, cap, leak, levels, preset_tau):
    """Model parameters of the main loop: the tuning table of the bands in
    band_delays (band: delays at volts), the pump, detector and filter."""
    params = {
        "vdd": vdd, "tune_points": len(volts),
        "icp_up": pumped["icp_up"], "icp_dn": pumped["icp_dn"], "cap": cap,
        "qnet": pumped["qnet"], "pfd_overlap": pumped["pfd_overlap"], "leak": leak,
        "vlo": levels[0], "vmid": levels[1], "vhi": levels[2], "preset_tau": preset_tau,
    }
    for i, v in enumerate(volts):
        params[f"tune_v_{i}"] = float(v)
        for band, delays in band_delays.items():
            params[f"tune_d_{band}_{i}"] = float(delays[i])
    return params


def standby_levels(mode, vdd):
    """Start level of each trim: both trims of an averager at one level from
    the bottom to the top of the range (droop), the two trims of an averager
    apart in both orders (split), or every trim at an end (preset)."""
    low, high = tune.TRIM_LOW * vdd, tune.TRIM_HIGH * vdd
    if mode == "droop":
        pairs = [(v, v) for v in np.linspace(low, high, 4)]
    elif mode == "split":
        inner = low + (high - low) / 3, high - (high - low) / 3
        pairs = [(low, high), (high, low), inner, inner[::-1]]
    elif mode == "preset":
        pairs = [(low, low), (low, low), (high, high), (high, high)]
    else:
        raise ValueError(f"no standby run {mode!r}")
    return {name: pairs[int(name[6]) - 1][0 if name[5] == "r" else 1] for name in eqcheck.TRIMS}


def standby_analysis(mode, env):
    """Analysis lines of the standby deck: every trim floating from its own
    level for the standby, or from either end of the range under the preset."""
    vdd = env["vdd"]
    starts = standby_levels(mode, vdd)
    if mode == "preset":
        preset = (f"Veq_preset eq_preset 0 pwl(0 0 {STANDBY_FIRST:.4e} 0 "
                  f"{STANDBY_FIRST + STANDBY_EDGE:.4e} {vdd})")
        stop, step = STANDBY_FIRST + STANDBY_PRESET_TIME, STANDBY_STEP
    else:
        preset = "Veq_preset eq_preset 0 0"
        stop, step = STANDBY_FIRST + STANDBY, STANDBY_LONG_STEP
    lines = [preset] + [f".ic v({name})={level:.6f}" for name, level in starts.items()]
    saved = " ".join(f"v({name})" for name in eqcheck.TRIMS) + " v(mean)"
    # gear, because trap rings on the floating nodes over long steps. The
    # first step is short, because the line's start from zero under uic
    # failed at ff with a 0.2 ns step.
    lines += [".options method=gear chgtol=1e-17",
              f".tran {STANDBY_START_STEP:.4e} {stop:.5e} 0 {step:.4e} uic",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=9", "run",
              f"wrdata standby_{mode}.dat {saved}", "echo RXDLL_END", ".endc"]
    return "\n".join(lines) + "\n"


def measure_standby(env, volts, delays, levels):
    """Droop of the trim nodes over the standby with the equaliser stopped,
    the pull between the two trims of an averager, and the preset's settling
    of the trims from either end of their range."""
    vdd = env["vdd"]
    band = modelfit.search_band(volts, delays, levels[1], TARGETS[1] / (2 * DUTY))
    vlock = measure.control_at_delay(volts, delays[band], 1 / (8 * TARGETS[1]))
    if vlock is None:
        raise sr.SimulationError(f"band {band} does not reach 2 GHz inside the table")
    params = {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1,
              "vctrl_hold": f"{vlock:.6f}", "mean_start": STANDBY_MEAN}
    names = [f"v({name})" for name in eqcheck.TRIMS]
    data, cpu_total = {}, 0.0
    for mode in ("droop", "split", "preset"):
        workdir = env["dir"] / f"model_standby_{mode}"
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "standby_analysis.sp").write_text(standby_analysis(mode, env))
        text = sr.compose(STANDBY_DECK, env["header"], env["netlist"], params=params)
        _, cpu = sr.run(text, workdir, "standby")
        cpu_total += cpu
        data[mode] = sr.read_wrdata(workdir / f"standby_{mode}.dat", names)

    # droop rate against the level, from the averagers whose trims start together
    start, stop = STANDBY_FIRST, STANDBY_FIRST + STANDBY
    wave = data["droop"]
    pairs = [(wave[f"v(trim_r{k})"], wave[f"v(trim_f{k})"]) for k in range(1, 5)]
    table = modelfit.droop_table(wave["time"], [(r + f) / 2 for r, f in pairs], start, stop)

    # pull between the two trims of an averager, from those that start apart,
    # fitted until their difference has closed by 90 % where it does
    wave = data["split"]
    ends, couplings = [], []
    for k in range(1, 5):
        rising, falling = wave[f"v(trim_r{k})"], wave[f"v(trim_f{k})"]
        closed = modelfit.closing_time(wave["time"], falling - rising, start, stop, STANDBY_CLOSED)
        pair = [np.interp([start, closed], wave["time"], trim) for trim in (rising, falling)]
        ends += pair
        couplings.append(modelfit.pair_coupling(table[0], table[1], pair[0], pair[1], closed - start))

    # preset from the range ends
    wave = data["preset"]
    keep = wave["time"] >= STANDBY_FIRST
    taus = [modelfit.settle_tau(wave["time"][keep], wave[name][keep]) for name in names]

    changes = [float(np.interp(stop, data[m]["time"], data[m][n]) - np.interp(start, data[m]["time"], data[m][n]))
               for m in ("droop", "split") for n in names]
    count = sr.deck_transistors(STANDBY_DECK.read_text(), [env["netlist"]])
    return {"levels": table[0], "rates": table[1], "droops": table[2], "couplings": couplings,
            "worst_change": measure.worst_magnitude(changes), "split_ends": ends,
            "preset_tau": max(taus)}, cpu_total, count


def standby_params(standby, trim_slope):
    """Model parameters of the trims from measure_standby and the trim's
    slope in s/mV from measure_line."""
    params = {"trim_slope": trim_slope * 1e3, "trim_preset_tau": standby["preset_tau"],
              "trim_coupling": max(standby["couplings"]), "trim_droop_points": len(standby["levels"])}
    for i, (level, rate) in enumerate(zip(standby["levels"], standby["rates"])):
        params[f"trim_droop_v_{i}"] = float(level)
        params[f"trim_droop_rate_{i}"] = float(rate)
    return params


def measure_monitor(env):
    """Lock window and early threshold of the phase monitor, and the divider's delay."""
    vdd, period = env["vdd"], clocks.PERIOD
    lead = clocks.MONITOR_START
    refs = [lead + k * period for k in range(MONITOR_LEAD + MONITOR_OFFSETS.size + 1)]
    offsets = [0.0] * MONITOR_LEAD + list(MONITOR_OFFSETS) + [0.0]
    lines = [clocks.pwl_line("vdrive_en", "en_line", [(0.0, 0.0)])]
    phases = {"ref": refs, "p1": [r - 3 * period / 8 for r in refs], "p2": [r - 2 * period / 8 for r in refs],
              "p3": [r - period / 8 for r in refs], "p4": [r + o for r, o in zip(refs, offsets)]}
    for name, rises in phases.items():
        lines.append(clocks.pwl_line(f"vmonitor_{name}", f"monitor_{name}_src",
                                     clocks.clock_points(rises, vdd, inverted=True)))
    workdir = env["dir"] / "model_monitor"
    workdir.mkdir(parents=True, exist_ok=True)
    stimulus = workdir / "monitor_stimulus.sp"
    stimulus.write_text("\n".join(lines) + "\n")
    stop = refs[-1] + period
    params = {"period": period, "clock_start": clocks.CLOCK_START,
              "step": "1p", "stop": f"{stop * 1e9:.3f}n", "max_step": "2p"}
    deck = sr.compose(Path(clocks.__file__).with_name("clocks.sp"), env["header"], env["netlist"],
                      includes=[stimulus], params=params)
    _, cpu = sr.run(deck, workdir, "clocks")
    data = sr.read_wrdata(workdir / "clocks.dat", ["v(ckp)", "v(ckn)", "v(clk_div)", "v(monitor_ref)",
                                                    "v(monitor_p4)", "v(early)", "v(inwin)"])
    time = data["time"]

    # outputs held from a ref edge to the next, read late in the cycle
    ref_rise = measure.crossings(time, data["v(monitor_ref)"], vdd / 2, "rise")
    p4_rise = measure.crossings(time, data["v(monitor_p4)"], vdd / 2, "rise")
    pin_offsets, early, inwin = [], [], []
    for k in range(MONITOR_LEAD, MONITOR_LEAD + MONITOR_OFFSETS.size):
        r = measure.first_after(ref_rise, refs[k] - period / 4)
        p = measure.first_after(p4_rise, r - period / 4)
        when = r + 0.8 * period
        pin_offsets.append(p - r)
        early.append(measure.logic_level(time, data["v(early)"], when, vdd))
        inwin.append(measure.logic_level(time, data["v(inwin)"], when, vdd))
    low, high = modelfit.window_edges(pin_offsets, inwin)
    threshold = modelfit.early_threshold(pin_offsets, early)

    starts = measure.crossings(time, data["v(ckp)"] - data["v(ckn)"], 0.0, "rise")
    div_rise = measure.crossings(time, data["v(clk_div)"], vdd / 2, "rise")
    div_delay = modelfit.divider_delay(starts, div_rise[div_rise > starts[0] + 4 * period], period)
    count = sr.count_transistors([env["netlist"]], [l for l in deck.splitlines() if l[:1].lower() in ("x", "n")])
    return {"inwin_low": low, "inwin_high": high, "early": threshold, "div_delay": div_delay}, cpu, count


# ==================================================================
# Model runs
# ==================================================================

def compile_model(workdir):
    for path in (FILE_LIST, TESTBENCH):
        if not path.exists():
            raise sr.SimulationError(f"no {path.relative_to(ROOT)}")
    binary = workdir / "tb_model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-f", str(FILE_LIST), str(TESTBENCH)],
                          cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / "iverilog.log").write_text(proc.stdout)
    if proc.returncode != 0 or not binary.exists():
        raise sr.SimulationError(f"iverilog failed: {proc.stdout.strip()[-400:]}")
    return binary


def run_model(binary, params_file, workdir, name, required, **args):
    """One testbench case; its output is checked for assertions, results and the end mark."""
    command = ["vvp", "-n", str(binary), f"+params={params_file}"]
    command += [f"+{key}={value}" for key, value in args.items()]
    proc = subprocess.run(command, cwd=workdir, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (workdir / f"{name}.log").write_text(" ".join(command) + "\n" + proc.stdout)
    if proc.returncode != 0 or "MODEL ERROR" in proc.stdout:
        raise sr.SimulationError(f"model case {name} failed (exit {proc.returncode})")
    try:
        return modelfit.read_model_output(proc.stdout, required)
    except modelfit.ModelError as error:
        raise sr.SimulationError(f"model case {name}: {error}") from None


def frequency_cases(volts, delays, levels):
    """1.6, 2.0 and 2.4 GHz, and where the band picked there locks at either edge of its span."""
    _, vmid, vhi = levels
    cases = {f"{f / 1e9:.1f}g": f for f in TARGETS}
    for f in TARGETS:
        band = modelfit.search_band(volts, delays, vmid, f / (2 * DUTY))
        for tag, edge in zip(("mid", "hi"), modelfit.edge_frequencies(volts, delays, band, vmid, vhi, EDGE_INSET)):
            if TARGETS[0] <= edge <= TARGETS[-1]:
                cases[f"b{band}_{tag}"] = edge
    return cases


def model_figures(binary, params_file, workdir, cases, volts, delays, levels, long_time):
    cold, relock, bandwidth, bands, droops = {}, {}, {}, {}, {}
    fmt = "{:.6e}".format

    # cold lock at every frequency, 50.5 % duty at the range ends, and every
    # trim at either end of its range at 1.6, 2.0 and 2.4 GHz
    runs = [(tag, f, DUTY, {}) for tag, f in cases.items()]
    runs += [(f"{TARGETS[0] / 1e9:.1f}g_duty", TARGETS[0], DUTY_END, {}),
             (f"{TARGETS[-1] / 1e9:.1f}g_duty", TARGETS[-1], DUTY_END, {})]
    runs += [(f"{f / 1e9:.1f}g_trims_{side}", f, DUTY, {"trims": side}) for f in TARGETS for side in TRIM_ENDS]
    for tag, f, duty, extra in runs:
        results, _, _ = run_model(binary, params_file, workdir, f"cold_{tag}", ("cold_lock_s", "band"),
                                  case="cold", fref=fmt(f), duty=duty, **extra)
        cold[tag] = results["cold_lock_s"]
        note(f"cold {tag}: {f / 1e9:.4f} GHz duty {duty}, band {int(results['band'])}, "
             f"vctrl {results.get('vctrl', math.nan):.4f} V, {results['cold_lock_s'] * 1e9:.1f} ns")

    # relock after the stated standby, until every interval is within 3 ps
    for f in TARGETS:
        tag = f"{f / 1e9:.1f}g"
        results, _, _ = run_model(binary, params_file, workdir, f"relock_{tag}", RELOCK_RESULTS,
                                  case="relock", fref=fmt(f), duty=DUTY, standby=fmt(STANDBY))
        relock[tag] = results["relock_cycles"]
        droops[tag] = results["standby_droop_v"]
        note(f"relock {tag}: trims droop up to {results['trim_droop_v'] * 1e3:.2f} mV inside their range, worst interval "
             f"{results['wake_interval_s'] * 1e12:.2f} ps at lock after {results['relock_lock_cycles']:.0f} "
             f"cycles, within 3 ps after {results['relock_cycles']:.0f}"
             + ("" if results["relock_equalised"] else " (not equalised by the end of the run)"))

    # phase step at every frequency, in the band the search picks
    for tag, f in cases.items():
        results, _, errors = run_model(binary, params_file, workdir, f"step_{tag}", ("band",),
                                       case="step", fref=fmt(f), duty=DUTY, step=fmt(STEP),
                                       cycles=STEP_CYCLES)
        bw, decay = modelfit.step_bandwidth(errors, f, STEP_FLOOR, SETTLED_CYCLES)
        bandwidth[tag] = (bw, decay, f)
        bands[tag] = int(results["band"])
        note(f"step {tag}: band {bands[tag]}, decay {decay:.4f} a cycle, {bw / 1e6:.2f} MHz")

    # phase step with the lock point nearest either window edge, bands set by hand
    for f in TARGETS:
        locks = modelfit.window_locks(volts, delays, f / (2 * DUTY), levels[0], levels[2])
        if locks is None:
            raise sr.SimulationError(f"no band locks {f / 1e9:.1f} GHz inside the window")
        for edge, (band, vctrl) in zip(("lo", "hi"), locks):
            tag = f"{f / 1e9:.1f}g_{edge}"
            _, _, errors = run_model(binary, params_file, workdir, f"step_{tag}", ("band",),
                                     case="step", fref=fmt(f), duty=DUTY, step=fmt(STEP),
                                     cycles=STEP_CYCLES, band=band, vctrl=f"{vctrl:.6f}")
            bw, decay = modelfit.step_bandwidth(errors, f, STEP_FLOOR, SETTLED_CYCLES)
            bandwidth[tag] = (bw, decay, f)
            bands[tag] = band
            note(f"step {tag}: band {band} at {vctrl:.4f} V, decay {decay:.4f} a cycle, {bw / 1e6:.2f} MHz")

    # trims over a long run, and the detector's start at eight phases
    long_results, _, _ = run_model(binary, params_file, workdir, "long", ("trim_max_s", "trim_range_s"),
                                   case="long", fref=fmt(TARGETS[1]), duty=DUTY, time=fmt(long_time))
    wrong_start = 0
    for f in (TARGETS[0], TARGETS[-1]):
        for k in range(START_PHASES):
            results, _, _ = run_model(binary, params_file, workdir, f"start_{f / 1e9:.1f}g_{k}",
                                      ("first_sign", "expected_sign"), case="start", fref=fmt(f),
                                      duty=DUTY, phase=k / START_PHASES)
            wrong_start += int(results["first_sign"] != results["expected_sign"])
    return cold, relock, bandwidth, bands, droops, long_results, wrong_start


# ==================================================================
# Main
# ==================================================================

def main():
    env = sr.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    counts = {}

    def spent():
        now = resource.getrusage(resource.RUSAGE_CHILDREN)
        return (now.ru_utime - before.ru_utime) + (now.ru_stime - before.ru_stime)

    # blocks
    levels, _ = measure_levels(env)
    volts, delays, trim_slope, trim_reach, _ = measure_line(env, levels)
    counts["tune"] = tune.transistor_count(env)
    note(f"cpu after the line: {spent():.1f} s")
    pumped, _ = measure_pump(env, levels[1])
    leak, leaks, _ = measure_leak(env, levels)
    preset_tau, _ = measure_preset(env, levels)
    f_mid = TARGETS[1]
    band = modelfit.search_band(volts, delays, levels[1], f_mid / (2 * DUTY))
    vlock = measure.control_at_delay(volts, delays[band], 1 / (8 * f_mid))
    if vlock is None:
        raise sr.SimulationError(f"band {band} does not reach {f_mid / 1e9} GHz inside the table")
    capacitance = cap_parts(env, levels, (band, vlock, 1 / f_mid))
    cap = capacitance["total"]
    counts["pump"] = sr.count_transistors([env["netlist"]], [l for l in pump.DECK.read_text().splitlines()
                                                            if l[:1].lower() in ("x", "n")])
    counts["line_load"] = sr.deck_transistors(LOAD_DECK.read_text(),
                                              [env["netlist"]] + [ROOT / inc for inc in LOAD_INCLUDES])
    note(f"cpu after the pump: {spent():.1f} s")
    equaliser, _, counts["eq"] = measure_equaliser(env)
    note(f"cpu after the equaliser: {spent():.1f} s")
    monitor, _, counts["monitor"] = measure_monitor(env)
    note(f"cpu after the monitor: {spent():.1f} s")
    standby, _, counts["standby"] = measure_standby(env, volts, delays, levels)
    note(f"cpu after the standby runs: {spent():.1f} s")
    note(f"trims over {STANDBY * 1e6:.0f} us, both of an averager from one level: " + ", ".join(
        f"{change * 1e3:+.2f} mV at {level:.3f} V" for level, change in zip(standby["levels"], standby["droops"])))
    ends = standby["split_ends"]
    note("trims of an averager from apart, r and f, until 90 % closed or the end: " + ", ".join(
        f"{ends[2 * k][0]:.3f} to {ends[2 * k][1]:.3f} V and {ends[2 * k + 1][0]:.3f} to {ends[2 * k + 1][1]:.3f} V"
        for k in range(4)))
    note("coupling of the two trims of an averager: " + ", ".join(f"{g:.3g} /s" for g in standby["couplings"]))
    note(f"trim preset time constant {standby['preset_tau'] * 1e9:.2f} ns")
    note(f"leak at vlo, vmid, vhi: {', '.join(f'{i * 1e12:.1f} pA' for i in leaks)}")

    # parameter file
    params = loop_params(env["vdd"], volts, dict(enumerate(delays)), pumped, cap, leak, levels, preset_tau)
    params.update({
        "inwin_window": min(-monitor["inwin_low"], monitor["inwin_high"]),
        "early_offset": monitor["early"],
        "eq_gain": modelfit.equaliser_gain(equaliser["per_ps"], trim_slope * 1e12),
        "eq_cycles": equaliser["cycles"], "eq_offset": equaliser["offset_ps"] * 1e-12,
        "eq_cm": equaliser["cm_gain"], "trim_range": trim_reach,
        "div_delay": monitor["div_delay"],
    })
    params.update(standby_params(standby, trim_slope))
    params_file = env["dir"] / "model.params"
    params_file.write_text(modelfit.parameter_text(params))

    # model
    binary = compile_model(env["dir"])
    cases = frequency_cases(volts, delays, levels)
    cold, relock, bandwidth, bands, droops, long_results, wrong_start = \
        model_figures(binary, params_file, env["dir"], cases, volts, delays, levels,
                      LONG_TIME if env["temp"] >= 125 else SHORT_TIME)

    note(f"cpu after the model runs: {spent():.1f} s")

    # random jitter at the 2 GHz lock point
    decays = {f: bandwidth[f"{f / 1e9:.1f}g"][1] for f in TARGETS}
    rj = jitter.estimate(env, 1 / f_mid, band, vlock, 1 / (8 * f_mid), decays)
    counts["jitter"] = rj["transistors"]
    note(f"random jitter worst with the loop at {rj['fref'] / 1e9:.1f} GHz")
    for key, (integral, square) in rj["integrals"].items():
        note(f"kicks {key}: integral {integral:.4e} s^2/C, square integral {square:.4e} s^3/C^2")
    for path, (flicker, white) in rj["fits"].items():
        note(f"noise {path}: flicker {flicker:.3e} A^2, white {white:.3e} A^2/Hz")

    cpu = spent()

    _, cold_worst = modelfit.worst(cold, "max")
    _, relock_worst = modelfit.worst(relock, "max")
    _, bw_low = modelfit.worst({k: v[0] for k, v in bandwidth.items()}, "min")
    _, bw_high = modelfit.worst({k: v[0] for k, v in bandwidth.items()}, "max")
    figures = {
        "cold_lock_us": cold_worst * 1e6,
        "relock_cycles": relock_worst,
        "bw_low_mhz": bw_low / 1e6,
        "bw_high_mhz": bw_high / 1e6,
        "rj_ps": rj["rms"] * 1e12,
        "standby_droop_mv": modelfit.worst({k: abs(v) for k, v in droops.items()}, "max")[1] * 1e3,
        "trim_droop_mv": standby["worst_change"] * 1e3,
        "leak_na": leak * 1e9,
        "trim_max_share": long_results["trim_max_s"] / long_results["trim_range_s"],
        "wrong_start": wrong_start,
        "bands_used": len(set(bands.values())),
        "icp_up_ua": pumped["icp_up"] * 1e6,
        "icp_dn_ua": pumped["icp_dn"] * 1e6,
        "eq_gain": params["eq_gain"],
        "preset_tau_ns": preset_tau * 1e9,
        "cap_pf": cap * 1e12,
        "cap_line_pf": capacitance["line"] * 1e12,
        "inwin_window_ps": params["inwin_window"] * 1e12,
        "early_offset_ps": params["early_offset"] * 1e12,
        "transistors": sum(counts.values()),
        "cpu_s": cpu,
    }
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimulationError, ValueError) as error:
        note(f"model bench failed: {error}")
        sys.exit(1)
