# ------------------------------------------------------------------
# jitter.py  Random jitter estimate of the delay line
# ------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np

import measure
import modelfit
import spicerun as sr

ISF_DECK = Path(__file__).with_name("isf.sp")
NOISE_DECK = Path(__file__).with_name("noise.sp")

# ---------------- kick plan ----------------
# Two kicks a cycle on s2p: one across its rise, read on P4 rising and P0
# falling, one across its fall, read on P4 falling and P0 rising. A clean
# cycle before every fourth kicked one keeps the baseline.
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 1.0e-12
KICK_RAMP = 0.5e-12
KICKS_PER_EDGE = 10
WARM_CYCLES = 2
PRE_CYCLES = 4
GROUP = 4
SPAN = (-2.6, 1.2)            # kick window around a crossing, in stage delays
STEPS = 110

# ---------------- noise plan ----------------
PER_DECADE = 10
F_START, F_STOP = 1e6, 1e9
BAND = (1e6, 1e9)
STAGES = 4

SIGNALS = ["v(ckp)", "v(ckn)", "v(s2p)", "v(p0)", "v(p4)"]


# ---------------- decks ----------------

def _band_params(band):
    return {"band0": band & 1, "band1": (band >> 1) & 1, "band2": (band >> 2) & 1}


def kick_source_lines(node, times, charge):
    """One PWL current source pushing charge into node at each of times."""
    height = charge / (KICK_WIDTH + KICK_RAMP)
    points = ["0 0"]
    for t in times:
        points += [f"{(t - KICK_RAMP) * 1e12:.4f}p 0", f"{t * 1e12:.4f}p {height:.6e}",
                   f"{(t + KICK_WIDTH) * 1e12:.4f}p {height:.6e}",
                   f"{(t + KICK_WIDTH + KICK_RAMP) * 1e12:.4f}p 0"]
    return f"ikick_{node} 0 {node} pwl({' '.join(points)})\n"


def _isf_run(env, workdir, name, period, band, vctrl, cycles, kicks):
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "isf_kicks.sp").write_text(kicks or "* no kicks\n")
    params = {"tper": f"{period:.6e}", "steps": STEPS, "tstop": f"{cycles * period:.6e}",
              "vctrl_lock": f"{vctrl:.6f}", **_band_params(band)}
    text = sr.compose(ISF_DECK, env["header"], env["netlist"], params=params)
    _, cpu = sr.run(text, workdir, name)
    data = sr.read_wrdata(workdir / "isf.dat", SIGNALS)
    (workdir / "isf.dat").rename(workdir / f"{name}.dat")
    return data, cpu, text


def _cycle_edges(data, vdd, period):
    """ckp rising crossings and the edges of s2p, P4 and P0 after each."""
    time = data["time"]
    starts = measure.crossings(time, data["v(ckp)"] - data["v(ckn)"], 0.0, "rise")
    starts = starts[starts > period / 2]
    edges = {}
    for signal in ("s2p", "p4", "p0"):
        for edge in ("rise", "fall"):
            edges[f"{signal}_{edge}"] = measure.crossings(time, data[f"v({signal})"], vdd / 2, edge)
    return starts, edges


def _offsets(starts, times, expected, period):
    """Time of the edge nearest expected after each cycle start, less that start, NaN when none lies within T/4."""
    out = np.full(starts.size, np.nan)
    for k, start in enumerate(starts):
        near = times[np.abs(times - start - expected) < period / 4]
        if near.size == 1:
            out[k] = near[0] - start
    return out


def _expected(starts, edges):
    """Offsets of the four read edges after a clean cycle's start."""
    last = starts[-2]
    p4_rise = measure.first_after(edges["p4_rise"], last)
    p0_fall = measure.first_after(edges["p0_fall"], last)
    found = {"p4_rise": p4_rise, "p4_fall": measure.first_after(edges["p4_fall"], p4_rise),
             "p0_fall": p0_fall, "p0_rise": measure.first_after(edges["p0_rise"], p0_fall)}
    if not all(math.isfinite(v) for v in found.values()):
        raise sr.SimulationError("P4 or P0 does not switch in the clean run")
    return {key: value - last for key, value in found.items()}


def sensitivity(env, period, band, vctrl, stage_delay):
    """Kick sensitivities of P4 and P0 to charge on s2p."""
    vdd = env["vdd"]
    root = env["dir"] / "isf"

    # crossing times of s2p in a clean run
    data, cpu_pre, text = _isf_run(env, root / "pre", "isf_pre", period, band, vctrl, PRE_CYCLES, "")
    starts, edges = _cycle_edges(data, vdd, period)
    last = starts[-2]
    phase = last - round(last / period) * period
    rise = measure.first_after(edges["s2p_rise"], last) - last
    fall = measure.first_after(edges["s2p_fall"], last + rise) - last
    if not (math.isfinite(rise) and math.isfinite(fall)):
        raise sr.SimulationError("s2p does not switch in the clean run")
    expected = _expected(starts, edges)

    # kicked run
    plan = modelfit.kick_plan(KICKS_PER_EDGE, GROUP, WARM_CYCLES)
    window = np.linspace(SPAN[0], SPAN[1], KICKS_PER_EDGE) * stage_delay
    rng = np.random.default_rng(20)
    order = rng.permutation(KICKS_PER_EDGE)
    times = []
    for index, cycle in enumerate(plan.kicked):
        start = cycle * period + phase
        times += [start + rise + window[order[index]], start + fall + window[order[index]]]
    cycles = plan.cycles
    data, cpu_kick, _ = _isf_run(env, root / "kick", "isf_kick", period, band, vctrl, cycles,
                                 kick_source_lines("s2p", times, KICK_CHARGE))
    starts, edges = _cycle_edges(data, vdd, period)
    if starts.size < cycles - 1:
        raise sr.SimulationError(f"only {starts.size} ckp edges in {cycles} cycles")

    # cycle k of the plan starts at the ckp rise near k T + phase
    index = np.round((starts - phase) / period).astype(int)
    kicked = np.array(plan.kicked)
    result = {}
    for key, node_edge in (("up_direct", "p4_rise"), ("up_cross", "p0_fall"),
                           ("down_direct", "p4_fall"), ("down_cross", "p0_rise")):
        offsets = _offsets(starts, edges[node_edge], expected[node_edge], period)
        shifts = modelfit.edge_shifts(index, offsets, plan.clean, kicked)
        result[key] = modelfit.kick_sensitivity(window[order], shifts, KICK_CHARGE)
    transistors = sr.count_transistors([env["netlist"], ISF_DECK],
                                       [l for l in text.splitlines() if l[:1].lower() == "x"])
    return result, cpu_pre + cpu_kick, transistors


def noise(env, band, vctrl):
    """Output noise current density of the pull-up and pull-down paths, A^2/Hz."""
    spectra, cpu = {}, 0.0
    for path, output in (("up", "sense_p"), ("down", "sense_n")):
        template = NOISE_DECK.read_text()
        for key, value in (("{output}", output), ("{per_decade}", PER_DECADE),
                           ("{fstart}", f"{F_START:.3e}"), ("{fstop}", f"{F_STOP:.3e}")):
            if key not in template:
                raise sr.SimulationError(f"noise.sp has no {key}")
            template = template.replace(key, str(value))
        workdir = env["dir"] / "noise" / path
        workdir.mkdir(parents=True, exist_ok=True)
        source = workdir / "noise_in.sp"
        source.write_text(template)
        text = sr.compose(source, env["header"], env["netlist"],
                          params={"vctrl_lock": f"{vctrl:.6f}", **_band_params(band)})
        _, used = sr.run(text, workdir, f"noise_{path}")
        cpu += used
        data = sr.read_wrdata(workdir / f"noise_{output}.dat", ["onoise_spectrum"])
        spectra[path] = (data["time"], data["onoise_spectrum"] ** 2)
    transistors = sr.count_transistors([env["netlist"]], ["x1 a b c d e f g h i j k l vcdl_stage"])
    return spectra, cpu, transistors


# ---------------- budget ----------------

def budget(kicks, spectra, decay, fref, grid):
    """Edge-time psd of P4 by source, before and after the loop, and the rms jitter."""
    paths = {"up_direct": "up", "up_cross": "up", "down_direct": "down", "down_cross": "down"}
    fits = {path: modelfit.flicker_white(*spectra[path]) for path in ("up", "down")}
    sources = {}
    for key, path in paths.items():
        integral, square = modelfit.isf_integrals(*kicks[key])
        flicker, white = fits[path]
        # Each edge crosses two stages on its direct path and two on its
        # complementary path, so every source appears STAGES / 2 times.
        psd = (STAGES / 2) * modelfit.edge_psd(grid, flicker, white, integral, square, fref)
        sources[key] = psd
    total = sum(sources.values())
    shaped = total * modelfit.loop_error_gain(grid, decay, fref)
    high = min(BAND[1], fref / 2)
    rms = modelfit.rms_jitter(grid, shaped, BAND[0], high)
    return sources, total, shaped, rms, fits


def estimate(env, period, band, vctrl, stage_delay, decays):
    """rj over the given loop decays (frequency -> decay a cycle), worst of them."""
    kicks, cpu_isf, isf_count = sensitivity(env, period, band, vctrl, stage_delay)
    spectra, cpu_noise, noise_count = noise(env, band, vctrl)
    grid = np.logspace(math.log10(BAND[0]), math.log10(BAND[1]), 301)
    results = {}
    for fref, decay in decays.items():
        results[fref] = budget(kicks, spectra, decay, fref, grid)
    worst_fref, worst_rms = modelfit.worst({f: r[3] for f, r in results.items()}, "max")

    # the sources are drawn at the frequency whose lock point was kicked
    kicked = [f for f in results if abs(f * period - 1) < 1e-6]
    if len(kicked) != 1:
        raise ValueError(f"no loop decay is given at the kicked frequency {1e-9 / period:.2f} GHz")
    fref = kicked[0]
    sources, total, shaped, _, fits = results[fref]
    rows = [f"# carrier_hz {fref:.6e}", "frequency_hz," + ",".join(sources) + ",line_total,after_loop"]
    for k, f in enumerate(grid):
        values = [sources[s][k] for s in sources] + [total[k], shaped[k]]
        rows.append(f"{f:.6e}," + ",".join(f"{v:.6e}" for v in values))
    (env["dir"] / "jitter_sources.csv").write_text("\n".join(rows) + "\n")
    summary = {
        "rms": worst_rms,
        "fref": worst_fref,
        "cpu": cpu_isf + cpu_noise,
        "transistors": isf_count + noise_count,
        "integrals": {key: modelfit.isf_integrals(*value) for key, value in kicks.items()},
        "fits": fits,
    }
    return summary
