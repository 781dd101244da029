#!/usr/bin/env python3
# ------------------------------------------------------------------
# tune.py  Delay line tuning curves, band overlap and gain
# ------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun as sr  # noqa: E402

DECK = Path(__file__).with_suffix(".sp")

# ---------------- window and sweep plan ----------------

VMID_FRACTION = 0.47         # vmid / vdd
HALF_FRACTION = 0.0714       # half window / vdd, 50 mV at 0.7 V
BANDS = 8
POINTS = (-1.0, -1 / 3, 1 / 3, 1.0)   # vctrl in half windows from vmid
TRIM_STEP = 0.010            # V either side of mid-range for the slope
TRIM_LOW, TRIM_HIGH = 0.2, 0.8         # trim range ends / vdd
TARGETS_GHZ = (1.6, 2.0, 2.4)

# Segment length is sized from the slowest band's delay through the two
# edge replicas and the line, which grows about 1.45 times from tt to ss.
PROCESS_SCALE = {"ss": 1.45, "tt": 1.0, "ff": 0.8}
BASE_PS, PER_BAND_PS = 470.0, 80.0
EDGE_PS, RAMP_PS = 20.0, 15.0


def window(vdd):
    vmid = VMID_FRACTION * vdd
    half = HALF_FRACTION * vdd
    return vmid - half, vmid, vmid + half


def segment_ps(band, env):
    scale = PROCESS_SCALE.get(env["process"], 1.45) * (1 + 0.1 * (env["wire_scale"] - 1))
    return scale * (BASE_PS + PER_BAND_PS * band)


# ---------------- stimulus ----------------

def pwl(name, nodes, points):
    body = " ".join(f"{t:.1f}p {v:.5f}" for t, v in points)
    return f"{name} {nodes} pwl({body})"


def stimulus(segments, vdd):
    """Sources and .tran for a list of segments, each one clock period."""
    ckp, ckn, ctrl, trim = [(0.0, 0.0)], [(0.0, vdd)], [], []
    bits = [[] for _ in range(3)]
    for seg in segments:
        start, half = seg["start"], seg["period"] / 2
        for edge, level in ((start + EDGE_PS, vdd), (start + half + EDGE_PS, 0.0)):
            ckp += [(edge, vdd - level), (edge + RAMP_PS, level)]
            ckn += [(edge, level), (edge + RAMP_PS, vdd - level)]
        settle = max(start - 10.0, 0.0)
        for track, value in [(ctrl, seg["vctrl"]), (trim, seg["trim_r"])] + \
                [(bits[i], vdd * ((seg["band"] >> i) & 1)) for i in range(3)]:
            if track:
                track.append((settle, track[-1][1]))
            track.append((start if track else 0.0, value))
    stop = segments[-1]["start"] + segments[-1]["period"]
    lines = [pwl("Vckp", "ckp_src 0", ckp), pwl("Vckn", "ckn_src 0", ckn),
             pwl("Vctrl", "vctrl 0", ctrl), pwl("Vtr1", "trim_r1 0", trim)]
    lines += [pwl(f"Vband{i}", f"band{i} 0", bits[i]) for i in range(3)]
    lines.append(f".tran 5p {stop:.0f}p")
    return "\n".join(lines) + "\n"


def lay_out(settings, env):
    """Start times for the settings, with one unmeasured period at every band change."""
    segments, start, band = [], 0.0, None
    for item in settings:
        period = segment_ps(item["band"], env)
        # A band switch that closes dumps its floating node onto the outputs,
        # which upsets the next edge by several ps at ss, so that edge is skipped.
        passes = (False, True) if item["band"] != band else (True,)
        for measured in passes:
            segments.append(dict(item, start=start, period=period, measured=measured))
            start += period
        band = item["band"]
    return segments


# ---------------- measurement ----------------

def stage_delays(data, segments, vdd):
    """Quarter of the pref to P4 rising delay in every measured segment, in ps."""
    ref = measure.crossings(data["time"], data["v(pref)"], vdd / 2, "rise") * 1e12
    out = measure.crossings(data["time"], data["v(p4)"], vdd / 2, "rise") * 1e12
    windows = [(seg["start"], seg["start"] + seg["period"]) for seg in segments if seg["measured"]]
    return measure.window_delays(ref, out, windows) / 4


# ---------------- runs ----------------

def simulate(env, settings, name):
    segments = lay_out(settings, env)
    text = sr.compose(DECK, env["header"], env["netlist"])
    text = text.replace("tune_stimulus.sp", f"{name}_stimulus.sp").replace("tune_wave.dat", f"{name}.dat")
    env["dir"].mkdir(parents=True, exist_ok=True)
    (env["dir"] / f"{name}_stimulus.sp").write_text(stimulus(segments, env["vdd"]))
    _, cpu = sr.run(text, env["dir"], name)
    data = sr.read_wrdata(env["dir"] / f"{name}.dat", ["v(pref)", "v(p4)", "v(xt4.far)"])
    return segments, data, cpu


def rise_time_ps(data, segments, vdd):
    """20 to 80 % rise at the far end of the P4 wire in the last segment."""
    time = data["time"] * 1e12
    return measure.rise_time(time, data["v(xt4.far)"], 0.2 * vdd, 0.8 * vdd, segments[-1]["start"])


def transistor_count(env):
    """Devices under the deck's top-level instances, sampler loads included."""
    return sr.deck_transistors(DECK.read_text(), [env["netlist"]])


def trim_run_wanted(env):
    return env["wire_scale"] == 1.0


def trim_run(env, band, vlock):
    """Trim slope, range ends and P4 rise at the 2 GHz lock point, first stage
    alone, read on the whole line."""
    vdd = env["vdd"]
    trims = [0.5 * vdd, TRIM_LOW * vdd, 0.5 * vdd - TRIM_STEP, 0.5 * vdd + TRIM_STEP, TRIM_HIGH * vdd]
    settings = [dict(band=band, vctrl=vlock, trim_r=t) for t in trims]
    segments, data, cpu = simulate(env, settings, "tune_trim")
    trim = measure.trim_figures(4 * stage_delays(data, segments, vdd), TRIM_STEP * 1e3)
    figures = {
        "trim_ps_per_mv": trim["slope"],
        "trim_slow_ps": trim["slow"],
        "trim_fast_ps": trim["fast"],
        "p4_rise_ps": rise_time_ps(data, segments, vdd),
    }
    return figures, cpu


def main():
    env = sr.corner()
    vdd = env["vdd"]
    vlo, vmid, vhi = window(vdd)
    half = vhi - vmid
    vpoints = np.array([vmid + p * half for p in POINTS])

    # band sweep
    settings = [dict(band=b, vctrl=v, trim_r=vdd / 2) for b in range(BANDS) for v in vpoints]
    segments, data, cpu = simulate(env, settings, "tune_sweep")
    delay = stage_delays(data, segments, vdd).reshape(BANDS, len(vpoints))

    rows = ["band,vctrl_v,delay_ps,f_ghz"]
    for b in range(BANDS):
        for v, d in zip(vpoints, delay[b]):
            rows.append(f"{b},{v:.4f},{d:.3f},{1e3 / (8 * d):.4f}")
    (env["dir"] / "tune_data.csv").write_text("\n".join(rows) + "\n")

    f_low = 1e3 / (8 * delay[:, 0])     # each band at vlo
    f_high = 1e3 / (8 * delay[:, -1])   # each band at vhi
    kv = measure.line_gains(vpoints, delay, vlo, vhi)
    gains = {}
    for b in range(BANDS):
        gains[f"kv_b{b}_lo"] = kv[b, 0]
        gains[f"kv_b{b}_hi"] = kv[b, 1]

    # presets: the band whose lock point sits nearest vmid
    # The trim run needs the 2 GHz point, so its absence fails the bench. The
    # range ends only lose their preset lines, and the range rows judge them.
    presets = {}
    for f in TARGETS_GHZ:
        try:
            presets[f] = measure.nearest_band(vpoints, delay, 1e3 / (8 * f), vmid)
        except ValueError as error:
            if f == 2.0:
                raise
            print(f"tune: {error} ({f} GHz)", file=sys.stderr)

    figures = {
        "f_low_ghz": f_low.min(),
        "f_high_ghz": f_high.max(),
        "overlap_pct": measure.least_overlap_pct(f_low, f_high),
        **gains,
        "kv_spread": kv.max() / kv.min(),
    }

    # No row reads the trim run with doubled wire, so it is made at 1x alone
    # and its figures are left out at 2x.
    if trim_run_wanted(env):
        trim, tcpu = trim_run(env, *presets[2.0])
        figures.update(trim)
        cpu += tcpu
    else:
        print(f"tune: no trim run at wire_scale {env['wire_scale']:g}", file=sys.stderr)

    for f, (b, v) in presets.items():
        tag = f"{f:.1f}".replace(".", "g")
        figures[f"preset_band_{tag}"] = b
        figures[f"preset_vctrl_{tag}_v"] = v
    figures["transistors"] = transistor_count(env)
    figures["cpu_s"] = cpu

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimulationError, ValueError) as error:
        print(f"tune: {error}", file=sys.stderr)
        sys.exit(1)
