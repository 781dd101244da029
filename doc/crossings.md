# RXDLL corner crossings

## 1 Crossings

RXDLL is signed off at three locked corners, each of which moves process, supply, temperature and passives together: tt_0p70v_25c, ss_0p665v_125c with passives 15 % high, and ff_0p735v_m40c with passives 15 % low. The specification's ranges also allow the crossings of those axes. Before the corners count as closed, the shortest bench of each block is run once at four crossings, outside CI. Each crossing keeps a locked corner and moves one set of axes, as the next table shows. The wire load stays at its nominal value (wire_scale 1.0) at every crossing.

| Crossing | Process | vdd (V) | Temperature (C) | cap_spread, res_spread | Departs from |
|---|---|---|---|---|---|
| ss_0p665v_m40c | ss | 0.665 | -40 | 1.15 | ss_0p665v_125c, made cold |
| ff_0p665v_125c | ff | 0.665 | 125 | 0.85 | ff_0p735v_m40c, made hot at low supply |
| ss_0p665v_125c_rc085 | ss | 0.665 | 125 | 0.85 | ss_0p665v_125c, passives against the transistors |
| ff_0p735v_m40c_rc115 | ff | 0.735 | -40 | 1.15 | ff_0p735v_m40c, passives against the transistors |

## 2 Benches and method

The crossings are corners of crossings/rxdll_crossings.toml. That configuration includes signoff/rxdll.toml, and with it the locked limits, and adds only the four corners. It is kept outside signoff/ so that CI's sign-off run never picks it up. `make crossings` runs benches/crossings.py, which calls `signoff sim crossings/rxdll_crossings.toml BENCH --corner CROSSING --at wire_scale=1.0 -j 1` once for each bench and crossing (`--bench` picks some of the benches). signoff therefore writes the header (models, temperature, supply and passive spread) and the netlist for each run exactly as in sign-off, runs the bench, and judges its rows. The status given below is signoff's own.

The four benches and the rows held on them are given in the next table. Rows that set their own parameters (the doubled wire load, and the pump rows at -40 C) are left out, because each crossing fixes its own. The closed-loop benches loop and start are not part of these runs.

| Bench | Blocks | Rows |
|---|---|---|
| tune | vcdl_stage, phase_buffer, sampler_load | range_low, range_high, band_overlap, kv_spread |
| pump | bias, charge_pump, pfd, loop_filter, vctrl_window | pump_match, pump_qnet, pump_window_flags, detector_small_offset |
| clocks | ckin_buf, div4, phase_monitor | clkdiv_standby, clock_runts, monitor_flags, clkdiv_period, clkdiv_duty, first_pair |
| eqcheck | dvvc, averager, eq_clockgen | eq_long_interval, eq_short_interval, eq_common_mode, and from revision 77ab833 eq_window_short and eq_window_long |

The pump rows at -40 C (pump_match_ss_cold, pump_qnet_ss_cold) make signoff run the pump bench a second time at each crossing with the temperature at -40 C. The runner leaves those rows out of the summary, and the extra run costs about 150 CPU s a crossing. At most two simulators run at once, each single-threaded. eqcheck runs its two decks side by side, so it runs alone. The target exits non-zero when a run fails to simulate. A missed row is a recorded result and does not fail the target. Every run's output is kept in build/crossings/CROSSING/BENCH, with a summary in build/crossings/summary.md.

## 3 Results

Every figure below comes from the schematic, from one run of `python3 benches/crossings.py --bench tune --bench pump --bench clocks` at revision 4e1e26d, and is held to the limit of its row in signoff/rxdll.toml or signoff/rxdll.limits.toml. eqcheck was not run at this revision. The outcome of each run is given in the next table.

| Bench | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|
| tune | kv_spread missed | met | met | met |
| pump | met | pump_qnet missed | met | met |
| clocks | met | met | met | met |

The figures are given in the next table. A missed row is marked in its cell.

| Row | Limit | Unit | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|---|---|
| range_low | at most 1.6 | GHz | 0.473 | 1.305 | 0.773 | 1.130 |
| range_high | at least 2.4 | GHz | 2.735 | 5.100 | 3.412 | 5.853 |
| band_overlap | at least 10 | % | 50.9 | 45.1 | 41.3 | 55.3 |
| kv_spread | at most 1.45 | | 2.454 (missed) | 1.323 | 1.149 | 1.113 |
| pump_match | at most 1 | % | 0.335 | 0.325 | 0.259 | 0.332 |
| pump_qnet | -0.1 to 0.1 | fC | 0.092 | -0.123 (missed) | -0.056 | -0.050 |
| pump_window_flags | at most 0 | | 0 | 0 | 0 | 0 |
| detector_small_offset | 0.8 to 1.25 | | 1.008 | 1.087 | 1.054 | 1.072 |
| clkdiv_standby | at least 1 | | 1 | 1 | 1 | 1 |
| clock_runts | at most 0 | | 0 | 0 | 0 | 0 |
| monitor_flags | at most 0 | | 0 | 0 | 0 | 0 |
| clkdiv_period | 1995 to 2005 | ps | 2000 | 2000 | 2000 | 2000 |
| clkdiv_duty | 45 to 55 | % | 49.42 | 49.59 | 49.31 | 49.68 |
| first_pair | at least 1 | | 1 | 1 | 1 | 1 |

The CPU time of each run, children included, is given in the next table in seconds. The twelve runs took 2048 CPU s in all and 17.5 minutes of wall time. The pump rows at -40 C were added to signoff/rxdll.toml while these runs went on, so only the pump run at ff_0p735v_m40c_rc115 holds the second run described in section 2, which at that crossing repeats the same case.

| Bench | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|
| tune | 285 | 220 | 226 | 286 |
| pump | 176 | 136 | 126 | 311 |
| clocks | 79 | 68 | 68 | 69 |

The equaliser check was run again at the four crossings at revision 432971d (`python3 benches/crossings.py --bench eqcheck`) on the equaliser of that time. eq_long_interval was 7.03, -0.07 (missed), 1.50 and 11.73 mV, eq_short_interval -2.36, -4.68, -0.20 (missed) and -8.50 mV, and eq_common_mode 15.9 (missed), -20.0 (missed), 3.1 and -3.1 mV, in the column order of the tables above. The window lasted 1.02 periods at both 125 C crossings against 2.02 at the two cold ones.

It was run once more at revision 77ab833, after the keeper on ub in eq_clockgen and the averager's output switches, and again with the bench's phases driven by the IP's phase buffers into the IP's loads (DR-18): at revision 97ae8aa at three crossings, and at revision 607036a at ff_0p735v_m40c_rc115, where the deck of 97ae8aa stopped at its start from uic (time step too small on ieq at 96 ps) and a 2 ps step cap was added. The figures are given in the next table, the earlier ones in brackets.

| Row | Limit | Unit | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|---|---|
| eq_long_interval | at least 1 | mV | 5.119 (6.558) | 4.693 (5.509) | 2.173 (2.869) | 9.386 (11.809) |
| eq_short_interval | at most -1 | mV | -2.075 (-2.692) | -7.030 (-7.311) | -2.054 (-2.352) | -8.642 (-8.994) |
| eq_common_mode | -10 to 10 | mV | 12.376 (missed; 12.325, missed) | -10.03 (missed; -9.113) | 0.750 (-0.225) | -3.666 (-4.608) |
| eq_window_short | at least 1.95 | periods | 2.014 (2.018) | 2.012 (2.015) | 2.019 (2.023) | 2.008 (2.011) |
| eq_window_long | at most 2.05 | periods | 2.014 (2.018) | 2.012 (2.015) | 2.019 (2.023) | 2.008 (2.011) |
| eq_phi1_lag_short | at least 10 | ps | 29.29 | 22.87 | 31.53 | 18.95 |
| eq_phi1_lag_long | at most 42 | ps | 36.24 | 29.03 | 41.03 | 22.79 |

The runs of 77ab833 took 234, 215, 238 and 258 CPU s, those of 97ae8aa 294, 276 and 238 CPU s, and the run of 607036a 457 CPU s. The phi1 lag rows were added after the run of 77ab833.

## 4 Findings

Each finding below has a note in doc/notes with the figures, the waveform reading and the cause. Only the window was mended (eq_clockgen); the other blocks were not changed for them.

| Crossing | Bench | Revision | Finding | Note |
|---|---|---|---|---|
| ss_0p665v_m40c | tune | 4e1e26d | The line's gain rises from 3.0 /V at vlo to 6.8 /V at vhi, a spread of 2.45, because the starvers work in weak inversion at -40 C | vcdl_stage-crossing-ss-cold.md |
| ff_0p665v_125c | pump | 4e1e26d | A steady net charge of -0.123 fC a cycle with matched 25.7 ps pulses, from the break of the steering switches | charge_pump-crossing-ff-hot.md |
| ff_0p665v_125c, ss_0p665v_125c_rc085 | eqcheck | 432971d | phi1 lasts one reference period instead of two, because the latch node ub droops at 125 C; mended at 77ab833 by a keeper | eq_clockgen-crossing-hot-window.md |
| ss_0p665v_m40c, ff_0p665v_125c | eqcheck | 432971d, 77ab833, 97ae8aa | The mean trim rests at +15.9 mV and -20.0 mV from vdd/2 (+12.3 and -9.1 mV at 77ab833, +12.4 and -10.03 mV at 97ae8aa) | averager-crossing-common-mode.md |

The pump bench found no operating point at ss_0p665v_m40c at revision 93463cf. Newton's iteration from 0 V ran into nan at about one vctrl value in ten at that crossing, so the bench now starts every operating point from a nodeset on the three bias nodes, taken from its own first run (charge_pump-crossing-ss-cold.md). The pump figures at the three locked corners did not move. The crossing now simulates and meets every pump row, and it is kept as the rows pump_match_ss_cold and pump_qnet_ss_cold, which run the pump bench at ss_0p665v_125c with the temperature set to -40 C.

Neither miss has a small mend. The line's gain needs the starvers further into inversion at the slow supply, which moves the band table at every corner. The pump's net charge spans -0.123 to +0.092 fC over the corners and crossings, wider than the row's whole range, so no trim of the dn driver holds every case and the two breaks of the steering switches must be made to track.

## 5 Not run

The closed-loop benches loop and start were not run at any crossing, because each takes tens of CPU minutes a corner. Loop bandwidth, deterministic jitter and static phase error are therefore not known at the crossings, and the steep line gain at ss_0p665v_m40c has not been carried into a loop figure. The doubled wire load and the mismatch run were not run at the crossings, and the equaliser settling bench does not exist yet.
