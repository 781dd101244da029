# ------------------------------------------------------------------
# clocks.py  Bench of the input buffer, divider and phase monitor
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun as sr

PERIOD = 500e-12
EDGE = 20e-12
CLOCK_START = 100e-12
DISABLED_CYCLES = 9
RELEASES = 8
RELEASE_CYCLES = 4
ENABLED_TIME = 1.0e-9

MONITOR_START = 350e-12
MONITOR_FIRST_CYCLE = 2
SEGMENT_CYCLES = 4
P4_OFFSETS = (("m30", -30e-12), ("m5", -5e-12), ("p5", 5e-12), ("p30", 30e-12))

# early and inwin at each P4 offset, harm on the correct and the harmonic pattern
MONITOR_FLAGS = {"early_m30": 1, "inwin_m30": 0, "early_m5": 1, "inwin_m5": 1,
                 "early_p5": 0, "inwin_p5": 1, "early_p30": 0, "inwin_p30": 0,
                 "harm_correct": 0, "harm_wrong": 1}

SIGNALS = ("v(ckp)", "v(ckn)", "v(en_line)", "v(ref_p)", "v(ref_n)", "v(ref_pd)",
           "v(clk_div)", "v(monitor_ref)", "v(monitor_p4)", "v(early)", "v(inwin)", "v(harm)")


def note(text):
    print(text, file=sys.stderr)


# ---------------- stimulus ----------------

def pwl_line(name, node, points):
    body = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    return f"{name} {node} 0 pwl({body})"


def step_points(times, vdd, start_high=False):
    """Levels that toggle at each listed time with EDGE ramps."""
    level = vdd if start_high else 0.0
    points = [(0.0, level)]
    for t in times:
        points.append((t, level))
        level = 0.0 if level else vdd
        points.append((t + EDGE, level))
    return points


def clock_points(rises, vdd, inverted=False):
    """A clock with one rising time per cycle, high for half a period."""
    times = []
    for rise in rises:
        times += [rise - EDGE / 2, rise + PERIOD / 2 - EDGE / 2]
    return step_points(times, vdd, start_high=inverted)


def release_times():
    """Enable at eight phases across one ckp period, disable at other phases."""
    enables, disables = [], []
    start = CLOCK_START + DISABLED_CYCLES * PERIOD
    for k in range(RELEASES):
        segment = start + k * RELEASE_CYCLES * PERIOD
        enables.append(segment + k * PERIOD / RELEASES + 11e-12)
        disables.append(segment + ENABLED_TIME + ((3 * k) % RELEASES) * PERIOD / RELEASES + 37e-12)
    return enables, disables


def monitor_plan():
    """Per cycle: ref rise, P4 offset and whether P2 carries the harmonic pattern."""
    segments = [(offset, False) for _, offset in P4_OFFSETS] + [(0.0, True)]
    cycles = MONITOR_FIRST_CYCLE + SEGMENT_CYCLES * len(segments) + 2
    plan = []
    for m in range(cycles):
        s = min(max(m - MONITOR_FIRST_CYCLE, 0) // SEGMENT_CYCLES, len(segments) - 1)
        offset, harmonic = segments[s]
        plan.append((MONITOR_START + m * PERIOD, offset, harmonic))
    return plan, len(segments)


def stimulus(vdd):
    enables, disables = release_times()
    edges = sorted(enables + disables)
    lines = [pwl_line("vdrive_en", "en_line", step_points(edges, vdd))]

    plan, _ = monitor_plan()
    refs = [r for r, _, _ in plan]
    p1 = [r - 3 * PERIOD / 8 for r in refs]
    p2 = [r - 2 * PERIOD / 8 + (PERIOD / 2 if harmonic else 0) for r, _, harmonic in plan]
    p3 = [r - PERIOD / 8 for r in refs]
    p4 = [r + offset for r, offset, _ in plan]
    for name, rises in (("ref", refs), ("p1", p1), ("p2", p2), ("p3", p3), ("p4", p4)):
        # each bench buffer inverts, so the sources carry the inverted phase
        lines.append(pwl_line(f"vmonitor_{name}", f"monitor_{name}_src",
                              clock_points(rises, vdd, inverted=True)))
    stop = max(disables[-1] + 2 * PERIOD, refs[-1] + PERIOD)
    return "\n".join(lines) + "\n", enables, disables, plan, stop


# ---------------- main ----------------

def main():
    env = sr.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    workdir.mkdir(parents=True, exist_ok=True)

    text, enables, disables, plan, stop = stimulus(vdd)
    stimulus_file = workdir / "clocks_stimulus.sp"
    stimulus_file.write_text(text)
    params = {"period": PERIOD, "clock_start": CLOCK_START,
              "step": "1p", "stop": f"{stop * 1e9:.3f}n", "max_step": "2p"}
    deck = sr.compose(Path(__file__).with_name("clocks.sp"), env["header"], env["netlist"],
                      includes=[stimulus_file], params=params)
    log, cpu = sr.run(deck, workdir, "clocks")
    data = sr.read_wrdata(workdir / "clocks.dat", SIGNALS)
    t = data["time"]
    wave = {name[2:-1]: data[name] for name in SIGNALS}

    # ckp crossings and output edges
    differential = wave["ckp"] - wave["ckn"]
    ck_rise = measure.crossings(t, differential, 0.0, "rise")
    ck_fall = measure.crossings(t, differential, 0.0, "fall")
    refp_rise = measure.crossings(t, wave["ref_p"], vdd / 2, "rise")
    refn_fall = measure.crossings(t, wave["ref_n"], vdd / 2, "fall")
    refpd_rise = measure.crossings(t, wave["ref_pd"], vdd / 2, "rise")

    # divider with the line disabled
    window_start = CLOCK_START + PERIOD
    window_stop = window_start + 8 * PERIOD
    if enables[0] <= window_stop:
        raise sr.SimulationError("the divider window overlaps the first release")
    div_rise = measure.crossings(t, wave["clk_div"], vdd / 2, "rise")
    div_fall = measure.crossings(t, wave["clk_div"], vdd / 2, "fall")
    div_edges = np.sum((div_rise > window_start) & (div_rise <= window_stop)) + \
        np.sum((div_fall > window_start) & (div_fall <= window_stop))
    line_quiet = np.sum((refp_rise > window_start) & (refp_rise <= window_stop)) == 0
    running = int(div_edges == 4 and line_quiet)

    div_period, div_duty = measure.period_and_duty(*measure.pulse_edges(t, wave["clk_div"], vdd / 2,
                                                                         window_start))

    # runts across every release and disable
    runts = sum(measure.runt_count(t, wave[name], vdd, window_start, 0.4 * PERIOD)
                for name in ("ref_p", "ref_n", "ref_pd"))

    # first pair after each release
    pair_errors = []
    for k, enable in enumerate(enables):
        first_p = measure.first_after(refp_rise, enable)
        first_pd = measure.first_after(refpd_rise, enable)
        error = first_pd - first_p - PERIOD / 2
        pair_errors.append(error)
        note(f"release {k}: en_line at {enable * 1e12:.0f} ps, first ref_p {first_p * 1e12:.1f} ps, "
             f"first ref_pd {first_pd * 1e12:.1f} ps, pair error {error * 1e12:.2f} ps")
    pair_errors = np.array(pair_errors)
    first_pair_ok = int(np.all(np.isfinite(pair_errors)) and np.all(np.abs(pair_errors) < 10e-12))

    # delays and skew in steady enabled cycles
    after_p = measure.lag_after(refpd_rise, refp_rise, skip_early=True)
    skews = after_p[after_p < PERIOD] - PERIOD / 2
    delays_p, delays_pd, delays_n = (
        lags[lags < PERIOD / 4] for lags in (measure.lag_after(refp_rise, ck_rise, skip_early=True),
                                             measure.lag_after(refpd_rise, ck_fall, skip_early=True),
                                             measure.lag_after(refn_fall, ck_rise, skip_early=True)))

    # monitor readings, two cycles before the end of each segment
    monitor = {}
    _, segment_count = monitor_plan()
    for s in range(segment_count):
        last = MONITOR_FIRST_CYCLE + SEGMENT_CYCLES * (s + 1) - 1
        when = plan[last][0] + 100e-12
        monitor[s] = {name: measure.logic_level(t, wave[name], when, vdd)
                      for name in ("early", "inwin", "harm")}
    ref_rise = measure.crossings(t, wave["monitor_ref"], vdd / 2, "rise")
    p4_rise = measure.crossings(t, wave["monitor_p4"], vdd / 2, "rise")
    for s, (label, _) in enumerate(P4_OFFSETS):
        cycle = MONITOR_FIRST_CYCLE + SEGMENT_CYCLES * s + 1
        r = measure.first_after(ref_rise, plan[cycle][0] - PERIOD / 4)
        p = measure.first_after(p4_rise, r - PERIOD / 4)
        note(f"monitor {label}: p4 minus ref at the pins {(p - r) * 1e12:.2f} ps")

    # figures
    for name, values in (("skew", skews), ("ref_p delay", delays_p), ("ref_pd delay", delays_pd),
                         ("ref_n delay", delays_n)):
        if not len(values):
            raise sr.SimulationError(f"no edges for the {name}")
    figures = {"clkdiv_running_disabled": running,
               "runts": runts,
               "first_pair_ok": first_pair_ok,
               "first_pair_worst_ps": 1e12 * pair_errors[np.argmax(np.abs(pair_errors))],
               "skew_ps": 1e12 * np.mean(skews),
               "delay_ref_p_ps": 1e12 * np.mean(delays_p),
               "delay_ref_pd_ps": 1e12 * np.mean(delays_pd),
               "delay_ref_n_ps": 1e12 * np.mean(delays_n),
               "clkdiv_period_ps": 1e12 * div_period,
               "clkdiv_duty_pct": div_duty}
    for s, (label, _) in enumerate(P4_OFFSETS):
        figures[f"early_{label}"] = monitor[s]["early"]
        figures[f"inwin_{label}"] = monitor[s]["inwin"]
    figures["harm_correct"] = max(monitor[s]["harm"] for s in range(len(P4_OFFSETS)))
    figures["harm_wrong"] = monitor[len(P4_OFFSETS)]["harm"]
    observed = {name: figures[name] for name in MONITOR_FLAGS}
    figures["monitor_flag_errors"] = measure.flag_errors(observed, MONITOR_FLAGS)

    top = [l for l in deck.splitlines() if l[:1].lower() in ("x", "n")]
    figures["transistors"] = sr.count_transistors([env["netlist"]], top)
    figures["cpu_s"] = round(cpu, 1)

    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimulationError, ValueError) as error:
        note(str(error))
        sys.exit(1)
