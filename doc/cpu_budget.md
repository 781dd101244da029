# RXDLL sign-off CPU budget

## 1 Budget

CI runs on the submitting machine and stops at 120 minutes, and machines of the same kind differ up to fourfold in speed. The whole sign-off run, faults included, is therefore held at 28 times the CPU of the tt loop bench in the same run, which is about 40 minutes on 8 cores on a fast machine of this kind and inside CI's limit on the slowest one seen. The locked spacing rows will need fifteen equalised mismatch runs, so the present run, without the equaliser bench, the equalised spacing and the flow, is held at 22 times. Every bench prints its transistor count and its CPU time (cpu_s), and a new run is priced in this table, as that ratio, before it goes into CI. Each bench's time limit (minutes in signoff/rxdll.toml) is wall-clock and is kept at several times its longest measured run.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table, with the cpu_s that each bench printed in the sign-off run of revision 88f5061 (`.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else running, schematic), divided by the tt loop bench's 888.9 CPU s in the same run.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run, over the tt loop bench | Share |
|---|---|---|---:|---|---:|
| tune | tt, ss, ff | wire_scale 1 | 3 | 0.20, 0.18, 0.25 | 0.63 |
| tune | tt, ss, ff | wire_scale 2 | 3 | 0.19, 0.14, 0.18 | 0.51 |
| pump | tt, ss, ff |  | 3 | 0.12, 0.14, 0.12 | 0.38 |
| pump at -40 C | ss | temp -40 | 1 | 0.12 | 0.12 |
| clocks | tt, ss, ff |  | 3 | 0.03, 0.03, 0.03 | 0.10 |
| eqcheck | tt, ss, ff |  | 3 | 0.29, 0.27, 0.26 | 0.83 |
| window | tt, ss, ff |  | 3 | 0.11, 0.08, 0.13 | 0.32 |
| start | tt, ss, ff |  | 3 | 0.25, 0.20, 0.29 | 0.74 |
| loop | tt, ss, ff |  | 3 | 1.00, 0.78, 1.16 | 2.94 |
| mismatch | tt, ss, ff | seeds 101 to 105 | 15 | 0.87 to 0.96 at tt, 0.69 to 0.75 at ss, 1.10 to 1.19 at ff | 13.85 |
| model | tt, ss, ff |  | 3 | 0.36, 0.34, 0.42 | 1.11 |
| logic | tt |  | 1 | 0.01 | 0.01 |
| fault pump_mirror (model bench, row model_bandwidth_low_ss) | ss |  | 1 | 0.43 | 0.43 |
| fault logic_band_search (logic bench) | tt |  | 1 | 0.01 | 0.01 |
| Total | | | 46 | | 21.98 |

The total is 19540 CPU s, 21.98 times the tt loop bench, and the whole `.ci/run` took 49 minutes of wall time on 8 cores. The sign-off run of revision e1d0e91, with the same decks and two more Icarus cases in the logic bench, gave 18393 CPU s in 46 minutes, 22.52 times its tt loop bench of 816.9 CPU s. That loop run took 8 % less CPU than in the run of 88f5061 and the whole run 6 % less, so the ratio moves by about half a unit between runs of the same decks. The mismatch bench is 63 % of it. A seed runs the detector deck, five runs of the line deck (three for the lock point under mismatch, two for the nominal line) and 99 reference cycles of the whole loop deck at 100 steps a cycle, which cover the settling and rxdll_ctrl's whole qualification of 16 clk_div samples with the synchroniser's latency. At 100 steps a cycle seed 101 gave the same flags and the same static phase error within 0.02 ps as at 200 at every corner, but saved under 10 % of the CPU (doc/mismatch.md). The 43-cycle run it replaced cost about half as much a seed. The loop and mismatch decks hold 899 transistors, and the line holds seven stages, five of them on vctrl.

## 3 Loop run length

The loop deck is priced from measured cost a cycle, not from the step cap. Its length is set per corner from the main loop's settling: 8 cycles before the release, the equaliser held for 32 cycles at every corner while the decay is fitted, then the equaliser's first updates and a 32-cycle measuring window. Every corner runs 104 cycles (95 after the release). ff ran 88 cycles with 16 held before the fit replaced the median, and the 16 cycles more cost about 15 % of its bench.

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The equaliser bench (1x and 2x wire), the equalised spacing of the mismatch bench and the OpenROAD flow are not built, so their rows stand on signoff/pending and cost nothing yet. The equalised mismatch seeds add the calibration gear on the line and equaliser deck to each of the fifteen runs, which leaves about 6 times the tt loop bench for the gear, the equaliser bench and the flow together. Each must be priced from a measured run before it goes into CI, and the confirming closed loop is the first place to look for room.
