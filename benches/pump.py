#!/usr/bin/env python3
# ------------------------------------------------------------------
# pump.py  Charge pump, detector and window figures
# ------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spicerun as sr

DECK = Path(__file__).resolve().parent / "pump.sp"

PERIOD   = 500e-12
HOLD     = 3e-9
OFFSET   = 20e-12
SMALL    = 2e-12
WINDOW   = 10e-3
CYCLES   = 12
SETTLE   = 4
EDGE     = 20e-12
FIRST    = 0.4e-9
NEVER    = 1e-6
START    = 20e-9
BAND     = 5e-3

# below and above at vlo - 10 mV, vmid and vhi + 10 mV
WINDOW_FLAGS = {"below_lo": 1, "above_lo": 0, "below_mid": 0, "above_mid": 0,
                "below_hi": 0, "above_hi": 1}

# Newton's first step from 0 V ran into nan at ss and -40 C for about one vctrl in eight,
# so every operating point starts the three diode-connected bias nodes from a guess.
BIAS_NODES = {"guess_ibias": "v(ibias)", "guess_icp": "v(icp)", "guess_vbn": "v(xcp.vbn)"}

WAVES = ["icp", "v(up)", "v(dn)", "v(below)", "v(above)",
         "v(vctrl)", "v(xcp.vbp)", "v(xcp.vbn)", "v(xcp.dump)", "v(vlo)", "v(vmid)", "v(vhi)",
         "v(ibias)", "v(icp)"]


# ---------------- runs ----------------

def stimulus(**changes):
    params = {
        "ref_td": NEVER, "ref_pw": NEVER, "ref_per": 4 * NEVER,
        "fb_td": NEVER, "fb_pw": NEVER, "fb_per": 4 * NEVER,
        "en_on": 0.2e-9, "vc": 0.45, "tstop": 0.1e-9, "tmax": 20e-12,
    }
    params.update(changes)
    return params


def first_guess(vdd):
    """Mid-rail start for the bias nodes, which finds the operating point at every corner run."""
    return {name: vdd / 2 for name in BIAS_NODES}


def simulate(env, name, params, guess, deck=DECK):
    text = sr.compose(deck, env["header"], env["netlist"], params={**params, **guess})
    workdir = env["dir"] / name
    log, cpu = sr.run(text, workdir, name)
    wave = sr.read_wrdata(workdir / "pump.dat", WAVES)
    return sr.measures(log), wave, cpu


def startup_deck(workdir):
    """The bench deck with vctrl left on the filter and every other node starting at 0 V."""
    lines, changed = [], 0
    for line in DECK.read_text().splitlines():
        if line.startswith("vvc "):
            line, changed = ".ic v(vctrl)={vc}", changed + 1
        elif line.startswith(".tran "):
            line, changed = line + " uic", changed + 1
        elif line.startswith(".nodeset "):
            # under uic ngspice starts the nodeset nodes at their guess, not at 0 V
            line, changed = "* " + line, changed + 1
        lines.append(line)
    if changed != 3:
        raise sr.SimulationError("pump.sp has no single vvc, .nodeset and .tran line to replace")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "pump_startup.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def clock_case(vmid, delay):
    return stimulus(ref_td=FIRST, ref_pw=PERIOD / 2 - EDGE, ref_per=PERIOD,
                    fb_td=FIRST + delay, fb_pw=PERIOD / 2 - EDGE, fb_per=PERIOD,
                    tstop=FIRST + (CYCLES + 0.5) * PERIOD, tmax=2e-12, vc=vmid)


def hold_case(side, level):
    """One detector edge on ref (up) or fb (dn), then held with vctrl at level."""
    return stimulus(tstop=HOLD, vc=level, **{f"{side}_td": FIRST})


def main():
    env = sr.corner()
    vdd = env["vdd"]
    cpu_total = 0.0

    # divider levels and bias nodes, from the operating point of a short run
    guess = first_guess(vdd)
    _, wave, cpu = simulate(env, "levels", stimulus(), guess)
    cpu_total += cpu
    vlo, vmid, vhi = (float(wave[n][0]) for n in ("v(vlo)", "v(vmid)", "v(vhi)"))
    guess = measure.operating_point(wave, BIAS_NODES)
    print(f"divider {vlo:.4f} {vmid:.4f} {vhi:.4f}", file=sys.stderr)

    # up held by one ref edge, dn by one fb edge, vctrl on a source
    figures = {}
    names = ("lo", "mid", "hi")
    for tag, level in zip(names, (vlo, vmid, vhi)):
        for side, direction, sign in (("ref", "up", 1), ("fb", "dn", -1)):
            _, wave, cpu = simulate(env, f"hold_{direction}_{tag}", hold_case(side, level),
                                  guess)
            cpu_total += cpu
            current = measure.mean_over(wave["time"], wave["icp"], 0.6 * HOLD, HOLD)
            figures[f"icp_{direction}_ua_{tag}"] = sign * current * 1e6
    figures["match_pct"] = measure.worst_mismatch_pct(
        [figures[f"icp_up_ua_{tag}"] for tag in names], [figures[f"icp_dn_ua_{tag}"] for tag in names])

    # window flags at the operating point just outside and inside the window
    observed = {}
    for tag, level in (("lo", vlo - WINDOW), ("mid", vmid), ("hi", vhi + WINDOW)):
        _, wave, cpu = simulate(env, f"flags_{tag}", stimulus(vc=level), guess)
        cpu_total += cpu
        for flag in ("below", "above"):
            observed[f"{flag}_{tag}"] = measure.logic_level(wave["time"], wave[f"v({flag})"],
                                                            wave["time"][-1], vdd)
    figures.update({f"flag_{name}": value for name, value in observed.items()})
    figures["window_flag_errors"] = measure.flag_errors(observed, WINDOW_FLAGS)

    # aligned, late and early clocks at vmid
    start = FIRST + SETTLE * PERIOD - PERIOD / 4
    stop = start + (CYCLES - SETTLE) * PERIOD
    count = CYCLES - SETTLE
    means = {}
    for tag, delay in (("aligned", 0.0), ("late", OFFSET), ("early", -OFFSET),
                       ("late_small", SMALL), ("early_small", -SMALL)):
        _, wave, cpu = simulate(env, tag, clock_case(vmid, delay), guess)
        cpu_total += cpu
        means[tag] = measure.mean_over(wave["time"], wave["icp"], start, stop)
        if tag == "aligned":
            pulses = [wave["v(up)"], wave["v(dn)"]]
            both = measure.time_all_high(wave["time"], pulses, vdd / 2, start, stop)
            figures["overlap_ps"] = both / count * 1e12
    figures["qnet_fc"] = means["aligned"] * PERIOD * 1e15
    for tag in ("late", "early", "late_small", "early_small"):
        figures[f"iavg_{tag}_ua"] = means[tag] * 1e6
    figures["gain_ratio_2ps"] = measure.small_offset_gain_ratio(
        means["early_small"], means["aligned"], means["late_small"], SMALL,
        means["early"], means["late"], OFFSET)

    # supplies on at zero with every node at 0 V except vctrl, en held low
    deck = startup_deck(env["dir"] / "startup")
    params = stimulus(en_on=NEVER, vc=vmid, tstop=START, tmax=10e-12)
    _, wave, cpu = simulate(env, "startup", params, guess, deck)
    cpu_total += cpu
    nodes = [wave[n] for n in ("v(xcp.vbp)", "v(xcp.vbn)", "v(xcp.dump)")]
    figures["settle_ns"] = measure.settle_time(wave["time"], nodes, BAND) * 1e9
    figures["drift_mv"] = (wave["v(vctrl)"][-1] - vmid) * 1e3
    if figures["settle_ns"] > 0.75 * START * 1e9:
        print("start-up still moving near the end of the run", file=sys.stderr)

    # transistor count over the deck's own devices and block instances
    top = [l for l in DECK.read_text().splitlines() if l[:1].lower() in ("x", "n")]
    figures["transistors"] = sr.count_transistors([env["netlist"]], top)
    figures["cpu_s"] = round(cpu_total, 1)

    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimulationError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
