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

The crossings are corners of crossings/rxdll_crossings.toml. That configuration includes signoff/rxdll.toml, and with it the locked limits, and adds only the four corners. It is kept outside signoff/ so that CI's sign-off run never picks it up. `make crossings` runs benches/crossings.py, which calls `signoff sim crossings/rxdll_crossings.toml BENCH --corner CROSSING --at wire_scale=1.0 -j 1` once for each bench and crossing. signoff therefore writes the header (models, temperature, supply and passive spread) and the netlist for each run exactly as in sign-off, runs the bench, and judges its rows. The status given below is signoff's own. signoff served every crossing, so no stand-in was needed.

The four benches and the rows held on them are given in the next table. Rows that set their own wire load (range_low_wire2x, range_high_wire2x, band_overlap_wire2x) are left out, because the crossings keep the nominal wire load. The closed-loop benches loop and start are not part of these runs.

| Bench | Blocks | Rows |
|---|---|---|
| tune | vcdl_stage, phase_buffer, sampler_load | range_low, range_high, band_overlap, kv_spread |
| pump | bias, charge_pump, pfd, loop_filter, vctrl_window | pump_match, pump_qnet |
| clocks | ckin_buf, div4, phase_monitor | clkdiv_standby, clock_runts, first_pair |
| eqcheck | dvvc, averager, eq_clockgen | eq_long_interval, eq_short_interval, eq_common_mode |

At most two simulators run at once, each single-threaded. eqcheck runs its two decks side by side, so it runs alone. The target exits non-zero when a run fails to simulate. A missed row is a recorded result and does not fail the target. Every run's output is kept in build/crossings/CROSSING/BENCH, with a summary in build/crossings/summary.md.

## 3 Results

Every figure below comes from the schematic, from one `make crossings` run at revision 93463cf, and is held to the limit of its row in signoff/rxdll.toml or signoff/rxdll.limits.toml. The outcome of each run is given in the next table.

| Bench | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|
| tune | kv_spread missed | met | met | met |
| pump | did not simulate | pump_qnet missed | met | met |
| clocks | met | met | met | met |
| eqcheck | eq_common_mode missed | eq_long_interval and eq_common_mode missed | eq_short_interval missed | met |

The figures are given in the next table. A missed row is marked in its cell.

| Row | Limit | Unit | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|---|---|
| range_low | at most 1.6 | GHz | 0.477 | 1.324 | 0.782 | 1.143 |
| range_high | at least 2.4 | GHz | 2.823 | 5.314 | 3.545 | 6.067 |
| band_overlap | at least 10 | % | 49.1 | 42.4 | 39.2 | 53.0 |
| kv_spread | at most 1.45 | | 2.463 (missed) | 1.317 | 1.137 | 1.091 |
| pump_match | at most 1 | % | not measured | 0.325 | 0.259 | 0.332 |
| pump_qnet | -0.1 to 0.1 | fC | not measured | -0.123 (missed) | -0.056 | -0.050 |
| clkdiv_standby | at least 1 | | 1 | 1 | 1 | 1 |
| clock_runts | at most 0 | | 0 | 0 | 0 | 0 |
| first_pair | at least 1 | | 1 | 1 | 1 | 1 |
| eq_long_interval | at least 1 | mV | 7.03 | -0.07 (missed) | 1.50 | 11.73 |
| eq_short_interval | at most -1 | mV | -2.36 | -4.68 | -0.20 (missed) | -8.50 |
| eq_common_mode | -10 to 10 | mV | 15.9 (missed) | -20.0 (missed) | 3.1 | -3.1 |

The CPU time of each run, children included, is given in the next table in seconds. The sixteen runs took 2181 CPU s in all and 20 minutes of wall time.

| Bench | ss_0p665v_m40c | ff_0p665v_125c | ss_0p665v_125c_rc085 | ff_0p735v_m40c_rc115 |
|---|---|---|---|---|
| tune | 151 | 74 | 114 | 85 |
| pump | 25 | 111 | 98 | 133 |
| clocks | 89 | 92 | 86 | 74 |
| eqcheck | 292 | 271 | 244 | 242 |

## 4 Findings

Each finding below has a note in doc/notes with the figure, the waveform reading and the likely cause. The blocks were not changed, and none of these cases is yet a row of the sign-off configuration.

| Crossing | Bench | Finding | Note |
|---|---|---|---|
| ss_0p665v_m40c | tune | The line's gain rises from 2.9 /V at vlo to 6.9 /V at vhi, a spread of 2.46 | vcdl_stage-crossing-ss-cold.md |
| ss_0p665v_m40c | pump | ngspice finds no operating point in the hold_up_hi deck, so no pump figure exists | charge_pump-crossing-ss-cold.md |
| ff_0p665v_125c | pump | A steady net charge of -0.123 fC a cycle with matched 25.7 ps pulses | charge_pump-crossing-ff-hot.md |
| ff_0p665v_125c, ss_0p665v_125c_rc085 | eqcheck | phi1 lasts one reference period instead of two, because the latch node ub droops at 125 C | eq_clockgen-crossing-hot-window.md |
| ss_0p665v_m40c, ff_0p665v_125c | eqcheck | The mean trim rests at +15.9 mV and -20.0 mV from vdd/2 | averager-crossing-common-mode.md |

The pump failure at ss_0p665v_m40c is a failure to simulate, so `make crossings` exits non-zero at this revision. The operating point exists and is ordinary. Each of four small changes to ngspice's Newton path (a nodeset on the bias nodes, a larger iteration limit, a lower gmin or a shunt conductance) found it, so the bench, not the block, needs the change.

The short phi1 window also bears on the locked slow corner. A 5 ns copy of the equaliser deck with the passives of ss_0p665v_125c showed the same droop and the same one-period window. The pending row eq_short_interval at that corner was therefore taken with half the intended window.

## 5 Not run

The closed-loop benches loop and start were not run at any crossing, because each takes tens of CPU minutes a corner. Loop bandwidth, deterministic jitter and static phase error are therefore not known at the crossings, and the steep line gain at ss_0p665v_m40c has not been carried into a loop figure. The pump bench at ss_0p665v_m40c stopped at its fourth deck, so its flag, aligned-clock and start-up cases were not reached there. The doubled wire load and the mismatch run were not run at the crossings, and the equaliser settling bench does not exist yet.

The filter capacitor (now 2.5 pF), the phase padding and the pump and tune benches changed after revision 93463cf, so these results describe the earlier blocks. `make crossings` has not been run on the present blocks, and the findings above stand on signoff/pending (corner_crossings) until it is.
