# ------------------------------------------------------------------
# start.py  Loop release at eight phases of one ckp cycle
# ------------------------------------------------------------------
import re
import sys
from pathlib import Path

import loop
import measure
import spicerun

RELEASES     = 8
SETTLE       = 7.25     # cycles of the shared run before the saved state
CYCLES_AFTER = 3
STEPS        = 100
SIGNALS      = ["v(xdll.ref_fb)", "v(p4)", "v(xdll.vctrl)"]

# Nominal pump current, and the filter capacitor read from its netlist. The
# first step must lie within a factor of two of their ratio times the first
# detector error.
PUMP_CURRENT = 200e-6
FILTER_FILE  = Path(__file__).resolve().parent.parent / "spice" / "loop_filter.sp"
STEP_RANGE   = (0.5, 2.0)


def main():
    corner = spicerun.corner()
    period = 1.0 / loop.F_REF
    deck_file = Path(__file__).with_name("loop.sp")
    saved = SETTLE * period
    enable = loop.ENABLE_CYCLES * period
    never = 1.0

    # shared run with the loop held off, saved just before the releases
    params = loop.deck_params(corner["process"], period, never, saved, steps=STEPS, equaliser=never,
                              start=saved - 2 * period / STEPS)
    deck = spicerun.compose(deck_file, corner["header"], corner["netlist"],
                            includes=loop.INCLUDES, params=params)
    _, cpu_total = spicerun.run(save_state_deck(deck), corner["dir"] / "settle", "settle")
    state = spicerun.read_state(corner["dir"] / "settle" / "state.raw")

    # each release starts from that state, its clock in the same phase
    lead = measure.time_to_next(saved, period / 2, period)
    capacitor = filter_capacitance(FILTER_FILE.read_text()) * corner["cap_spread"]
    wrong, ratios = 0, []
    for index in range(RELEASES):
        release = enable + index * period / RELEASES - saved
        workdir = corner["dir"] / f"release{index}"

        # At tt every release from the saved state stopped on a too-small
        # time step within 40 ps of its start (revision 65f26cb), so such a
        # run is repeated once with half the step.
        def attempt(steps):
            params = loop.deck_params(corner["process"], period, release, release + CYCLES_AFTER * period,
                                      steps=steps, equaliser=never, lead=lead)
            deck = spicerun.compose(deck_file, corner["header"], corner["netlist"],
                                    includes=loop.INCLUDES, params=params)
            _, cpu = spicerun.run(start_from(deck, state), workdir, "start")
            return deck, cpu

        deck, cpu = spicerun.with_finer_step(attempt, STEPS, f"start: release {index}")
        cpu_total += cpu
        data = spicerun.read_wrdata(workdir / "loop.dat", SIGNALS)
        time, half = data["time"], corner["vdd"] / 2
        edges, errors = measure.detector_errors(time, data["v(xdll.ref_fb)"], data["v(p4)"], half, period)
        step = measure.step_after_edge(time, data["v(xdll.vctrl)"], edges, release, period / 2)
        ratio = measure.step_ratio(step, errors[0], PUMP_CURRENT / capacitor)
        ratios.append(ratio)
        wrong += int(not STEP_RANGE[0] <= ratio <= STEP_RANGE[1])
        print(f"first_step_mv_{index} = {step * 1e3:.3f}")
        print(f"first_error_ps_{index} = {errors[0] * 1e12:.2f}")

    print(f"step_ratio_low = {min(ratios):.3f}")
    print(f"step_ratio_high = {max(ratios):.3f}")
    print(f"wrong_first = {wrong}")
    print(f"transistors = {loop.transistors(deck, corner)}")
    print(f"cpu_s = {cpu_total:.1f}")


def filter_capacitance(netlist):
    """Nominal value of Cfilt, written as {Np*cap_spread} in the loop filter."""
    found = re.findall(r"^Cfilt\s+\S+\s+\S+\s+\{([0-9.]+)p\*cap_spread\}", netlist, flags=re.M)
    if len(found) != 1:
        raise ValueError("loop_filter.sp has no single Cfilt line of the form {Np*cap_spread}")
    return float(found[0]) * 1e-12


def save_state_deck(deck):
    """The deck with its data file replaced by an ASCII raw file of every vector."""
    lines = deck.splitlines()
    found = [k for k, line in enumerate(lines) if line.startswith("wrdata loop.dat")]
    if len(found) != 1:
        raise spicerun.SimulationError("loop.sp has no single wrdata line to replace")
    lines[found[0]] = "set filetype=ascii\nwrite state.raw"
    return "\n".join(lines) + "\n"


def start_from(deck, state):
    """The deck with its own initial conditions replaced by the saved node voltages."""
    lines = [line for line in deck.splitlines() if not line.lower().startswith(".ic")]
    end = [k for k, line in enumerate(lines) if line.lower().startswith(".tran")]
    if len(end) != 1:
        raise spicerun.SimulationError("loop.sp has no single .tran line")
    conditions = [f".ic v({name})={value:.9g}" for name, value in state.items()]
    return "\n".join(lines[:end[0]] + conditions + lines[end[0]:]) + "\n"


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError) as error:
        print(f"start: {error}", file=sys.stderr)
        sys.exit(1)
