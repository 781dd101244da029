# RXDLL sign-off CPU budget

## 1 Budget

The whole sign-off run, faults included, is held at 220 CPU minutes, which is about 30 minutes on 8 cores and stays inside CI's 120-minute limit on 2 cores. Every bench prints its transistor count and its CPU time (cpu_s), and this table is priced from those figures where a run exists and from an estimate where it does not. The loop bench's time limit (minutes in signoff/rxdll.toml) is kept at 1.5 times its longest measured CPU time or more.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table. "Measured" figures are the cpu_s that each bench printed in the sign-off run of revision f97895b (`make test` on a clean clone, 8 cores, schematic). The fault reruns were not timed on their own, so they are priced at the model and logic benches' runs of the same revision.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run (s) | Source | CPU (min) |
|---|---|---|---:|---|---|---:|
| tune | tt, ss, ff | wire_scale 1 and 2 | 6 | 198, 167, 312 at 1x and 174, 148, 242 at 2x | measured | 20.7 |
| pump | tt, ss, ff |  | 3 | 122, 93, 113 | measured | 5.5 |
| pump at -40 C | tt, ss, ff | temp -40 | 3 | 145, 185, about 150 | `signoff sim` of revision 4e1e26d with the cold rows at tt and ss, ff estimated | 8.0 |
| clocks | tt, ss, ff |  | 3 | 48, 41, 65 | measured | 2.6 |
| eqcheck | tt, ss, ff |  | 3 | 174, 177, 185 | measured | 8.9 |
| start | tt, ss, ff |  | 3 | 380, 303, 435 | measured | 18.6 |
| loop | tt, ss, ff |  | 3 | 1206, 1026, 1259 | measured | 58.2 |
| model | tt, ss, ff |  | 3 | 499, 468, 596 | measured at revision 9d9c90d | 26.1 |
| logic | tt |  | 1 | 11 | measured | 0.2 |
| fault pump_mirror (model bench) | tt, ss, ff |  | 3 | 468 to 596 | the model bench's measured runs | 26.1 |
| fault logic_band_search (logic bench) | tt |  | 1 | 11 | the logic bench's measured run | 0.2 |
| Total | | | 32 | | | 174.8 |

The total is 175 CPU minutes, 45 under the budget. The model bench's figures come from single runs (`signoff sim`) while other simulations shared the machine, and the same bench without its standby runs took 496 s at tt there against 360 s in the sign-off run, so they are high by about a third. The standby runs themselves take 34 to 37 s a corner. The pump rows at -40 C name the slow corner alone, but `signoff sim` ran them at tt as well, so they are priced at all three corners. The loop's limit of 50 minutes is 2.4 times its longest run in this sign-off run (ff, 1259 s). The tune bench integrates with gear, because trap stalled its time step at ff. The wall time of the whole `.ci/run` on 8 cores is given in the README.

The make target loop-range (the loop at 1.6 and 2.4 GHz, tt) runs outside CI and took 1353 and 1177 CPU s.

The loop bench now measures its band, the pump, the filter and the detector and runs the model on its own release before the transistor deck (doc/blocks/model.md, section 7). In `signoff sim` runs of each corner that part took 73.8, 65.4 and 97.4 CPU s at tt, ss and ff, and the whole bench took 1886, 1434 and 1976 CPU s. Those runs shared the machine with other loop and model runs, which is why the transistor deck took longer than in the sign-off run above. The loop rows of the table are kept at the sign-off run's figures until the next sign-off run, which adds about 4 CPU minutes for the three model comparisons.

## 3 Loop run length

The loop deck holds 973 transistors and cost 9.9 to 14.3 CPU seconds a reference cycle in the sign-off run of revision f97895b. Its length is set per corner from the main loop's settling once the loop was centred: 8 cycles before the release, the equaliser held for the decay (32 cycles at tt and ss, 16 at ff), then the equaliser's first updates and a 32-cycle measuring window that holds four equaliser updates. ss settles slowest (decay 0.93 a cycle) and runs 104 cycles, tt 104, and ff, which settles fastest and costs most a cycle, 88.

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The mismatch bench (five seeds at each corner), the equaliser bench (1x and 2x wire) and the OpenROAD flow are not built, so their rows stand on signoff/pending and they cost nothing yet. Priced from the plan (mismatch about 85 cycles at 100 steps, at about 6 CPU s a cycle; equaliser 3 minutes a run; flow 5 minutes), they would add about 128, 18 and 5 CPU minutes, which does not fit the 220 minutes beside the loop runs. The mismatch run must be shortened, for example by starting it from the equaliser's settled state, before it is added.
