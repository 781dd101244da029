# RXDLL sign-off CPU budget

## 1 Budget

The whole sign-off run, faults included, is held at 220 CPU minutes, which is about 30 minutes on 8 cores and stays inside CI's 120-minute limit on 2 cores. Every bench prints its transistor count and its CPU time (cpu_s), and this table is priced from those figures where a run exists and from an estimate where it does not. The loop bench's time limit (minutes in signoff/rxdll.toml) is kept at 1.5 times its longest measured CPU time or more.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table. "Measured" figures are the cpu_s of `signoff sim signoff/rxdll.toml BENCH --corner CORNER` on the schematic, on a machine shared with other simulations (load average about 7 on 8 cores), which inflates CPU time by a quarter to a third against an idle machine.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run (s) | Source | CPU (min) |
|---|---|---|---:|---|---|---:|
| tune | tt, ss, ff | wire_scale 1 and 2 | 6 | 201, 162, 286 at 1x and 183, 125, 233 at 2x | measured | 19.8 |
| pump | tt, ss, ff |  | 3 | 146, 152, 137 | measured | 7.2 |
| clocks | tt, ss, ff |  | 3 | 77, 64, 59 | measured | 3.3 |
| eqcheck | tt, ss, ff |  | 3 | 300 | estimate of the reworked bench | 15.0 |
| start | tt, ss, ff |  | 3 | 488, 331, 454 | measured | 21.2 |
| loop | tt, ss, ff |  | 3 | 1751, 1302, 1782 | measured | 80.6 |
| model | tt, ss, ff |  | 3 | 240 | estimate | 12.0 |
| logic | tt |  | 1 | 60 | estimate | 1.0 |
| fault on a model row | tt, ss, ff |  | 3 | 240 | estimate | 12.0 |
| fault on the logic bench | tt |  | 1 | 60 | estimate | 1.0 |
| Total | | | 29 | | | 173.2 |

The total is 173 CPU minutes, 47 under the budget, of which 41 are estimates for benches built elsewhere. The loop's limit of 50 minutes is 1.7 times its longest measured run (ff, 1782 s). The tune bench integrates with gear, because trap stalled its time step at ff, which raised its CPU time at tt from 86 s to 201 s.

The make target loop-range (the loop at 1.6 and 2.4 GHz, tt) runs outside CI and took 1353 and 1177 CPU s.

## 3 Loop run length

The loop deck holds 973 transistors and costs 12.5 to 21 CPU seconds a reference cycle under that load (10 to 15 s in the first loop's run). Its length is set per corner from the main loop's settling once the loop was centred: 8 cycles before the release, the equaliser held for the decay (32 cycles at tt and ss, 16 at ff), then the equaliser's first updates and a 32-cycle measuring window that holds four equaliser updates. ss settles slowest (decay 0.93 a cycle) and runs 104 cycles, tt 104, and ff, which settles fastest and costs most a cycle, 88.

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The mismatch bench (five seeds at each corner), the equaliser bench (1x and 2x wire) and the OpenROAD flow are not built, so their rows stand on signoff/pending and they cost nothing yet. Priced from the plan (mismatch about 85 cycles at 100 steps, at about 6 CPU s a cycle; equaliser 3 minutes a run; flow 5 minutes), they would add about 128, 18 and 5 CPU minutes, which does not fit the 220 minutes beside the loop runs. The mismatch run must be shortened, for example by starting it from the equaliser's settled state, before it is added.
