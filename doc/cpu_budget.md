# RXDLL sign-off CPU budget

## 1 Budget

The whole sign-off run, faults included, is held at 220 CPU minutes, which is about 30 minutes on 8 cores and stays inside CI's 120-minute limit on 2 cores. Every bench prints its transistor count and its CPU time (cpu_s), and this table is priced from those figures where a run exists and from an estimate where it does not. The loop bench's time limit (minutes in signoff/rxdll.toml) is kept at 1.5 times its longest measured CPU time or more.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table, with the cpu_s that each bench printed in the sign-off run of revision bf8e591 (`.ci/run` on a clean clone, 8 cores, schematic). The fault reruns print the same figure and are given from the same run.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run (s) | CPU (min) |
|---|---|---|---:|---|---:|
| tune | tt, ss, ff | wire_scale 1 and 2 | 6 | 120, 100, 151 at 1x and 103, 85, 113 at 2x | 11.2 |
| pump | tt, ss, ff |  | 3 | 96, 105, 86 | 4.8 |
| pump at -40 C | ss | temp -40 | 1 | 92 | 1.5 |
| clocks | tt, ss, ff |  | 3 | 42, 44, 41 | 2.1 |
| eqcheck | tt, ss, ff |  | 3 | 260, 238, 270 | 12.8 |
| start | tt, ss, ff |  | 3 | 209, 180, 254 | 10.7 |
| loop | tt, ss, ff |  | 3 | 846, 639, 864 | 39.2 |
| mismatch | tt, ss, ff | seeds 101 to 105 | 15 | 200 to 220 at tt, 186 to 203 at ss, 266 to 301 at ff | 56.5 |
| model | tt, ss, ff |  | 3 | 297, 260, 322 | 14.7 |
| logic | tt |  | 1 | 11 | 0.2 |
| fault pump_mirror (model bench, row model_bandwidth_low_ss) | ss |  | 1 | 230 | 3.8 |
| fault logic_band_search (logic bench) | tt |  | 1 | 9 | 0.2 |
| Total | | | 43 | | 157.6 |

The total is 158 CPU minutes, 62 under the budget of 220. The whole `.ci/run` took 26.5 minutes of wall time on 8 cores and 158 minutes of user CPU, which includes the unit tests and the synthesis check. Against the run of revision 607036a (180 minutes without the mismatch bench), each lane's four samplers are one sampler_load with m=4, the loop deck solves with KLU, the tune runs with doubled wire make no trim run, the pump fault reruns one model run at the slow corner, and the window comparators are written m=N, so the loop deck holds 912 transistors (1006 before). A bench's CPU time moves with the machine's load from one whole run to the next, so the loop's fall from 1373 to 846 s at tt is only partly these changes. The loop's limit of 50 minutes is 3.5 times its longest run in this sign-off run (ff, 864 s), and the mismatch bench's 20 minutes is 4 times its longest run.

A mismatch seed runs the detector deck (about 15 s), five runs of the line deck of 374 transistors (three for the lock point under mismatch, two for the nominal line, about 60 s in all) and 20 reference cycles of the whole loop deck (about 120 to 200 s).

## 3 Loop run length

The loop deck holds 1006 transistors since the averagers' output switches (973 before) and cost 9.9 to 14.3 CPU seconds a reference cycle in the sign-off run of revision f97895b, with 973. Each lane's samplers are now one sampler_load with m=4 and the window comparators are written m=N, so the bench counts 912 instances. In the run of revision 607036a its whole bench took 1157 to 1500 CPU s a corner. Its length is set per corner from the main loop's settling once the loop was centred: 8 cycles before the release, the equaliser held for the decay (32 cycles at tt and ss, 16 at ff), then the equaliser's first updates and a 32-cycle measuring window that holds four equaliser updates. ss settles slowest (decay 0.93 a cycle) and runs 104 cycles, tt 104, and ff, which settles fastest and costs most a cycle, 88 (the bench reports 95, 95 and 79 cycles after the release).

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The equaliser bench (1x and 2x wire) and the OpenROAD flow are not built, so their rows stand on signoff/pending and they cost nothing yet. Priced from the plan (equaliser 3 minutes a run, flow 5 minutes), they would add about 18 and 5 CPU minutes, which fits beside this run's 158. The mismatch bench's equalised figure, once the equaliser has its calibration gear, adds its settling to each of the fifteen seeds and must be priced from a measured run before it goes into CI.
