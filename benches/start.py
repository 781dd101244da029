# ------------------------------------------------------------------
# start.py  Loop release at eight phases of one ckp cycle
# ------------------------------------------------------------------
from pathlib import Path

import loop
import measure
import spicerun

RELEASES = 8
CYCLES_AFTER = 3
STEPS = 100
SIGNALS = ["v(xdll.ref_fb)", "v(xdll.vctrl)"]


def main():
    corner = spicerun.corner()
    period = 1.0 / loop.F_REF
    deck_file = Path(__file__).with_name("loop.sp")
    wrong, cpu_total = 0, 0.0

    # the preset puts P4 late, so the first correction must raise vctrl
    for index in range(RELEASES):
        enable = (loop.ENABLE_CYCLES + index / RELEASES) * period
        params = loop.deck_params(corner["process"], period, enable, enable + CYCLES_AFTER * period,
                                  steps=STEPS)
        deck = spicerun.compose(deck_file, corner["header"], corner["netlist"],
                                includes=["spice/rxdll.sp"], params=params)
        log, cpu = spicerun.run(deck, corner["dir"] / f"release{index}", "start")
        cpu_total += cpu
        data = spicerun.read_wrdata(corner["dir"] / f"release{index}" / "loop.dat", SIGNALS)
        time = data["time"]
        edges = measure.crossings(time, data["v(xdll.ref_fb)"], corner["vdd"] / 2, "rise")
        step = measure.step_after_edge(time, data["v(xdll.vctrl)"], edges, enable, period / 2)
        wrong += int(step <= 0)
        print(f"first_step_mv_{index} = {step * 1e3:.3f}")

    print(f"wrong_first = {wrong}")
    print(f"transistors = {loop.transistors(deck, corner)}")
    print(f"cpu_s = {cpu_total:.1f}")


if __name__ == "__main__":
    main()
