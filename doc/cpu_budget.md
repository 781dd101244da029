# RXDLL sign-off CPU budget

## 1 Budget

The whole sign-off run, faults included, is held at 220 CPU minutes, which is about 30 minutes on 8 cores and stays inside CI's 120-minute limit on 2 cores. Every bench prints its transistor count and its CPU time (cpu_s), and this table is priced from those figures where a run exists and from an estimate where it does not. The loop bench's time limit (minutes in signoff/rxdll.toml) is kept at 1.5 times its longest measured CPU time or more.

## 2 Runs

Each bench runs once per corner and per combination of its rows' 'at' values. The runs of one whole sign-off run are given in the next table. "Measured" figures are the cpu_s that each bench printed in the sign-off run of revision 607036a (`make test` on a clean clone, 8 cores, schematic). The fault reruns print the same figure and are given from the same run. The tune, start and loop runs at tt were measured again, one bench at a time, on the revisions named in the table (`signoff sim signoff/rxdll.toml BENCH --corner tt_0p70v_25c`, tune also with `--at wire_scale=1.0` and `--at wire_scale=2.0`, schematic). Since then each lane's four samplers are one sampler_load with m=4, the loop deck solves with KLU, the tune runs with doubled wire make no trim run, and the pump fault reruns one model run at the slow corner.

| Bench | Corners | 'at' values, seeds | Runs | CPU a run (s) | Source | CPU (min) |
|---|---|---|---:|---|---|---:|
| tune | tt, ss, ff | wire_scale 1 and 2 | 6 | 160, 139, 249 at 1x and 115, 152, 219 at 2x | measured, tt at 8b778af | 17.2 |
| pump | tt, ss, ff |  | 3 | 94, 75, 97 | measured | 4.4 |
| pump at -40 C | ss | temp -40 | 1 | 140 | measured | 2.3 |
| clocks | tt, ss, ff |  | 3 | 50, 54, 52 | measured | 2.6 |
| eqcheck | tt, ss, ff |  | 3 | 495, 438, 475 | measured | 23.5 |
| start | tt, ss, ff |  | 3 | 269, 328, 462 | measured, tt at 8b778af | 17.7 |
| loop | tt, ss, ff |  | 3 | 1021, 1157, 1500 | measured, tt at b356aab | 61.3 |
| model | tt, ss, ff |  | 3 | 443, 392, 484 | measured | 22.0 |
| logic | tt |  | 1 | 14 | measured | 0.2 |
| fault pump_mirror (model bench, row model_bandwidth_low_ss) | ss |  | 1 | 378 | the ss run of 607036a | 6.3 |
| fault logic_band_search (logic bench) | tt |  | 1 | 19 | measured | 0.3 |
| Total | | | 28 | | | 157.8 |

The total is 158 CPU minutes, 62 under the budget of 220. The new runs shared the machine with other simulations, and CPU time per run moves with the machine's load, so the table mixes conditions. Runs made side by side, so that both saw the same load, give the savings more reliably, as the next table shows. They are the decks that the benches composed at tt, run with `ngspice -b` two at a time, before at revision ae02e70 and after at 8b778af (tune) and b356aab (loop), schematic.

| Change | Deck | Before (CPU s) | After (CPU s) | Saving |
|---|---|---:|---:|---:|
| sampler_load with m=4 | tune sweep at 1x | 132.4 | 124.6 | 6 % |
| sampler_load with m=4 | loop deck, 104 cycles, SPARSE | 1343.6 | 1339.7 | 0.3 % |
| KLU | loop deck with m=4, 16 cycles | 131.7 | 119.6 | 9 % |

The m=4 form has 54 fewer devices and 162 fewer circuit equations in the loop deck, but it took 2.5 % more accepted and 10 % more rejected time points, so it saved almost nothing there. KLU took the same time points as SPARSE. The tune runs with doubled wire lose their trim run, which held 13 % of the tune run's time points at tt at revision ae02e70. Priced from these ratios on the runs of 607036a, the changes save about 24 CPU minutes (14 of them from the pump fault), and the whole run would take about 157 minutes.

The loop bench's figures include its model comparison, about 45 to 80 CPU s a corner for the block runs and the model. The loop's limit of 50 minutes is 2.0 times its longest run in this sign-off run (ff, 1500 s). The tune bench integrates with gear, because trap stalled its time step at ff. eqcheck grew from about 250 to about 470 CPU s a run when its phases were given the IP's phase buffers and loads (DR-18) and its step was capped at 2 ps. A bench's CPU time moves from one whole run to the next: in the run of revision dbca193 the unchanged pump bench took 160, 146 and 183 s and the whole table 196 minutes; the cause was not examined. The wall time of the whole `.ci/run` on 8 cores is given in the README.

The make target loop-range (the loop at 1.6 and 2.4 GHz, tt) runs outside CI and took 1414 and 1261 CPU s at revision 34ff1b0.

## 3 Loop run length

The loop deck holds 1006 transistors since the averagers' output switches (973 before) and cost 9.9 to 14.3 CPU seconds a reference cycle in the sign-off run of revision f97895b, with 973. Each lane's samplers are now one sampler_load with m=4, so the bench counts 952 instances. In the run of revision 607036a its whole bench took 1157 to 1500 CPU s a corner. Its length is set per corner from the main loop's settling once the loop was centred: 8 cycles before the release, the equaliser held for the decay (32 cycles at tt and ss, 16 at ff), then the equaliser's first updates and a 32-cycle measuring window that holds four equaliser updates. ss settles slowest (decay 0.93 a cycle) and runs 104 cycles, tt 104, and ff, which settles fastest and costs most a cycle, 88 (the bench reports 95, 95 and 79 cycles after the release).

The start bench runs the loop deck once for 7.25 cycles with the loop held off and saves every node voltage. Each of its eight releases starts from that state, with the clock in the same phase, and runs 0.75 to 1.6 cycles before the release and 3 after it, instead of repeating the 8-cycle start-up for every release.

## 4 Not in this run

The mismatch bench (five seeds at each corner), the equaliser bench (1x and 2x wire) and the OpenROAD flow are not built, so their rows stand on signoff/pending and they cost nothing yet. Priced from the plan (mismatch about 85 cycles at 100 steps, at about 6 CPU s a cycle; equaliser 3 minutes a run; flow 5 minutes), they would add about 128, 18 and 5 CPU minutes, which does not fit the 220 minutes beside the loop runs. The mismatch run must be shortened, for example by starting it from the equaliser's settled state, before it is added.
