# RXDLL main loop mismatch budget

## 1 Results

The main loop's static phase error under mismatch comes from the detector, the charge pump and the bias, which were rebuilt from repeated single-fin instances (see doc/blocks/charge_pump.md and doc/blocks/pfd.md). With 20 mV sigma on every transistor instance its spread over ten seeds is given in the next table, beside the window comparators' offset and the lock window's margin. The first design is revision 5288dbc, the first rebuild 07adae1 (runs B and C) and the rebuild with the new steering drive and 2.5 % larger sources and sinks 25a6dfa (run D), all on the schematic (section 5).

| Figure | Target | tt, A | tt, C | tt, D | ss, A | ss, B | ss, D | ff, A | ff, B | ff, D |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| static phase error sigma (ps) | at most 2 | 41.2 (1 seed without lock) | 1.31 | 1.22 | 44.7 | 1.68 | 1.57 | 15.1 (4 seeds without lock) | 1.16 | 1.15 |
| worst of ten seeds (ps) | | -103.6 | -3.32 | -2.89 | 120.3 | -3.15 | 2.94 | 37.5 | -2.95 | -3.10 |
| static phase error, no mismatch (ps) | | 0.073 | -0.132 | -0.215 | 0.243 | 0.140 | -0.200 | 0.181 | 0.032 | -0.177 |
| comparator pair sigma (mV) | at most 6 | 23.6 | 5.93 | | 23.1 | 6.02 | | 24.2 | 5.88 | |
| lock window margin (ps) | at least 0 | | 2.83 | 3.04 | | 2.85 | 3.13 | | 1.40 | 1.28 |

The static phase error is met at every corner in runs B to D. Run D measured the detector part alone, because the comparators and the monitor did not change, and its lock window margin takes the monitor's figures of runs B and C. The comparator pair is 0.02 mV over its target at ss, which ten seeds cannot resolve. The lock window holds the budget of section 4 at every corner with the first design's monitor, which was not changed.

## 2 Static phase error by device group

Each group below was given its offsets alone, and the sigma over seeds 1 to 10 of the static phase error is given in the next table. Run A measured every group at tt and ss, and run C at tt. Run D measured no group.

| Group | Devices | tt, A (ps) | tt, C (ps) | ss, A (ps) |
|---|---|---:|---:|---:|
| replica | replica source, sink and switches | 31.6 | 0.61 | 18.2 |
| servo | servo tails, inputs and loads | 0.56 | 0.17 | 1.45 |
| sources and sinks | the pump's sources and sinks | 9.47 | 0.47 | 8.01 |
| steering | switches and their drive | 1.03 | 0.50 | 1.44 |
| dump buffer | the follower on the dump node | 0.50 | 0.12 | 0.60 |
| detector | every device of the pfd | 2.12 | 0.83 | 3.34 |
| bias mirrors | the bias block and the pump's reference mirror | 0.11 | 0.09 | 0.03 |
| all | | 41.2 | 1.31 | 44.7 |

The replica and the sources and sinks set the first design's error, because their single instances ran at a gm/I of 12 to 25 /V (see doc/notes/charge_pump-mismatch-replica.md). After the rebuild the detector is the largest share.

## 3 Window comparators

The trip point of below against vlo and of above against vhi was read from a DC sweep of vctrl, and the offsets are given in the next table in mV (positive is a trip above the level). The pair is the spread of the window between the two trip points.

| Figure | tt, A | tt, C | ss, A | ss, B | ff, A | ff, B |
|---|---:|---:|---:|---:|---:|---:|
| below sigma | 13.5 | 5.65 | 13.1 | 5.79 | 14.0 | 5.61 |
| above sigma | 20.5 | 3.19 | 19.5 | 3.72 | 21.3 | 3.10 |
| pair sigma | 23.6 | 5.93 | 23.1 | 6.02 | 24.2 | 5.88 |
| below, no mismatch | 0.71 | 1.91 | 1.12 | 3.92 | 0.51 | 1.32 |
| above, no mismatch | -0.27 | -2.48 | -0.52 | -6.91 | -0.28 | -1.64 |

Without mismatch the rebuilt comparators trip 3.9 mV inside vlo and 6.9 mV inside vhi at ss, against 1.1 mV and 0.5 mV before, so the window that the bands must cover is about 11 mV narrower there (4.4 mV at tt, 3.0 mV at ff).

The first stage's output then drove an inverter, which switches about 0.1 V from the mirror's diode level, and the stage's gain turned that into the inward trips. A second stage that copies a load side into one reference unit now balances at the diode level (doc/notes/vctrl_window-trip-inside.md). In the window bench of the sign-off run of revision 65f26cb (benches/window.py, seeds 1 to 20, schematic) below trips 0.11 mV above vlo and above 0.07 to 0.08 mV below vhi at every corner, with 4.02 to 4.06 mV sigma for below, 2.40 to 2.54 mV for above and 4.34 to 4.41 mV for the pair (ten of these seeds gave 5.93 mV for the pair at tt before the change). The bench also runs the bands at the window narrowed by the trips and three sigma of each comparator, 19.5 to 20.0 mV in all, and the least band overlap there is 37.7, 11.7 and 53.7 % at tt, ss and ff (datasheet, section 3.6).

## 4 Lock window

inwin must hold the systematic static phase error, three sigma of its mismatch part and three sigma of the samplers' own edge offset. The margin is the nearer window edge less that sum, and its terms are given in the next table in ps. The samplers' offsets come from the monitor alone with offsets on its own devices.

| Figure | tt, C | tt, D | ss, B | ss, D | ff, B | ff, D |
|---|---:|---:|---:|---:|---:|---:|
| inwin edges, no mismatch | -10, +10 | -10, +10 | -14, +14 | -14, +14 | -8, +8 | -8, +8 |
| early threshold, no mismatch | 0 | 0 | 0 | 0 | 0 | 0 |
| sampler edge sigma, the larger edge | 1.03 | 1.03 | 1.99 | 1.99 | 1.03 | 1.03 |
| early threshold sigma | 1.26 | 1.26 | 1.84 | 1.84 | 0.94 | 0.94 |
| systematic static phase error | -0.132 | -0.215 | 0.14 | -0.200 | 0.03 | -0.177 |
| static phase error sigma | 1.31 | 1.22 | 1.68 | 1.57 | 1.16 | 1.15 |
| margin | 2.83 | 3.04 | 2.85 | 3.13 | 1.40 | 1.28 |

The thresholds are read on a 2 ps grid, so each edge carries up to 1 ps of reading error and the sigmas include about 0.6 ps of it. The loop's own figure also carries the reference replica buffer against P4's buffer, which belongs to the line and is not in this table. The margin at ff is 1.3 to 1.4 ps, so a line share above about 1.1 ps sigma there, added to the static phase error's sigma in quadrature, needs a wider window.

## 5 Method

The runs are given in the next table. Each measures seeds 1 to 10, with vctrl held at vmid (0.47 vdd) and a 500 ps reference period, on the schematic.

| Run | Revision | Command |
|---|---|---|
| A | 5288dbc | `python3 benches/mismatch_loop_budget.py --spice DIR --revision 5288dbc --workers 1` at tt and ss, and with `--corner ff_0p735v_m40c --groups ""` at ff, DIR holding the cells of 5288dbc; the table from `--summarise` of both logs |
| B | 07adae1 | `python3 benches/mismatch_loop_budget.py --workers 2 --groups "" --corner ss_0p665v_125c --corner ff_0p735v_m40c` |
| C | 4d7acce | `python3 benches/mismatch_loop_budget.py --workers 2 --corner tt_0p70v_25c` (the cells of 07adae1 with comments changed) |
| D | 25a6dfa | `python3 benches/mismatch_loop_budget.py --workers 2 --groups "" --corner CORNER --part detector` at each corner |

The static phase error comes from benches/detector.py, which runs the IP's pfd, charge_pump and bias with vctrl on a source and ref and fb driven through bench phase buffers into a lane's load and 12 fins of pad, as ref_fb and P4 are loaded in the IP. The drivers draw no offset. Each pass runs one segment of four cycles at each of two skews (one settling cycle, three measured), reads the skew at the detector's pins and the mean pump current over the measured cycles, and the second pass brackets the zero found by the first. The returned skew is positive when fb (P4) is late at equilibrium. Offsets are drawn per device from the seed and the device's path in the loop deck (n.xdll.xcp. and so on), so each seed gives the same draw as in the closed loop. A seed whose pump has no zero within 0.3 of a period is counted as without lock and left out of the sigma.

The comparator deck sweeps vctrl from 80 mV below vlo to 80 mV above vhi in 0.2 mV steps with the loop filter's divider in place. The monitor deck drives ref and p4 through phase buffers into a lane's load, moves p4 from -35 ps to +35 ps in 2 ps steps one reference cycle each, and reads early and inwin half a period after each ref edge.

## 6 Status in the IP

The rebuilt window comparators, charge pump and detector are in the IP. The first rebuild of the pump (revision 5e8f834) was held back because its net switching charge spread 0.215 fC between ss hot and ss cold and missed pump_qnet_ss_cold (+0.165 fC). The steering drive of run D steers both pairs at edges of the same shape and gives +0.018 to +0.031 fC at every corner and at ss and -40 C (doc/notes/charge_pump-qnet-ss-cold.md), with the static phase error sigma of run D.
