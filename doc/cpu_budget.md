# RXDLL sign-off CPU budget

## 1 Budget

The whole sign-off run, faults included, is held at 220 CPU minutes, which is about 30 minutes on 8 cores and stays inside CI's 120-minute limit on 2 cores. Every bench prints its transistor count and its CPU time (cpu_s), and this table is priced from those figures where a run exists and from an estimate where it does not. The loop bench's time limit (minutes in signoff/rxdll.toml) is kept at 1.5 times its longest measured CPU time or more.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table, with the cpu_s that each bench printed in the sign-off run of revision 65f26cb (`.ci/run` on a clean clone, 8 cores, schematic). In that run the start bench stopped at tt on a too-small time step, so its tt figure is the run of `signoff sim signoff/rxdll.toml start --corner tt_0p70v_25c` on revision 5bc1abb, in which every release was repeated with half the step. The sign-off run of revision f0dedb8, alone on the machine, gave the same figures in 34 CPU minutes and 6 minutes of wall time, so CPU times here include the load of other jobs. The fault reruns print the same figure and are given from the same run.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run (s) | CPU (min) |
|---|---|---|---:|---|---:|
| tune | tt, ss, ff | wire_scale 1 and 2 | 6 | 26.9, 22.9, 34.1 at 1x and 21.5, 19.0, 29.7 at 2x | 2.6 |
| pump | tt, ss, ff |  | 3 | 38.3, 46.3, 39.2 | 2.1 |
| pump at -40 C | ss | temp -40 | 1 | 35.4 | 0.6 |
| clocks | tt, ss, ff |  | 3 | 7.8, 7.3, 6.8 | 0.4 |
| eqcheck | tt, ss, ff |  | 3 | 50.4, 49.9, 52.9 | 2.6 |
| start | tt, ss, ff |  | 3 | 53.0, 39.2, 55.8 | 2.5 |
| loop | tt, ss, ff |  | 3 | 223.6, 181.9, 215.3 | 10.3 |
| mismatch | tt, ss, ff | seeds 101 to 105 | 15 | 104 to 108 at tt, 82 to 87 at ss, 104 to 126 at ff | 25.1 |
| window | tt, ss, ff |  | 3 | 21.3, 18.1, 25.3 | 1.1 |
| model | tt, ss, ff |  | 3 | 84.0, 83.2, 89.3 | 4.3 |
| logic | tt |  | 1 | 8.2 | 0.1 |
| fault pump_mirror (model bench, row model_bandwidth_low_ss) | ss |  | 1 | 116.9 | 1.9 |
| fault logic_band_search (logic bench) | tt |  | 1 | 8.9 | 0.1 |
| Total | | | 46 | | 53.7 |

The total is 54 CPU minutes, and the whole `.ci/run` took about 9 minutes of wall time on 8 cores. The machine of this run was faster than that of the sign-off run of revision bf8e591: the loop deck, almost unchanged, took 215 s at ff against 864 s there, and seed 101 of the mismatch bench at ff repeated that run's figures exactly in 54 s against 266 s. Scaled by four to the earlier machine, this run would take about 215 CPU minutes, just inside the budget of 220. Against the run of bf8e591 the mismatch bench's confirming run is 24 cycles longer (doc/notes/mismatch-held-trims.md), which about doubles its cost a seed, and the window bench is new. The loop deck holds 909 transistors with the rebuilt pump. The loop's limit of 50 minutes and the mismatch bench's 20 minutes are more than ten times their longest runs here and about three times the scaled ones.

A mismatch seed runs the detector deck, five runs of the line deck of 374 transistors (three for the lock point under mismatch, two for the nominal line) and 43 reference cycles of the whole loop deck, which takes about two thirds of its time.

## 3 Loop run length

The loop deck holds 1006 transistors since the averagers' output switches (973 before) and cost 9.9 to 14.3 CPU seconds a reference cycle in the sign-off run of revision f97895b, with 973. Each lane's samplers are now one sampler_load with m=4 and the window comparators are written m=N, so the bench counts 912 instances. In the run of revision 607036a its whole bench took 1157 to 1500 CPU s a corner. Its length is set per corner from the main loop's settling once the loop was centred: 8 cycles before the release, the equaliser held for the decay (32 cycles at tt and ss, 16 at ff), then the equaliser's first updates and a 32-cycle measuring window that holds four equaliser updates. ss settles slowest (decay 0.93 a cycle) and runs 104 cycles, tt 104, and ff, which settles fastest and costs most a cycle, 88 (the bench reports 95, 95 and 79 cycles after the release).

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The equaliser bench (1x and 2x wire) and the OpenROAD flow are not built, so their rows stand on signoff/pending and they cost nothing yet. Priced from the plan (equaliser 3 minutes a run, flow 5 minutes), they would add about 18 and 5 CPU minutes, which fits beside this run's 54 (about 215 on the earlier machine) only if the scaled total is cut, for example by a shorter confirming run of the mismatch bench once the trims hold at their reference. The mismatch bench's equalised figure, once the equaliser has its calibration gear, adds its settling to each of the fifteen seeds and must be priced from a measured run before it goes into CI.
