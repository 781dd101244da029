# vcdl_stage: main loop bandwidth with the rebuilt line

## 1 Observation

The loop bench with the rebuilt line (`signoff sim signoff/rxdll.toml loop --corner CORNER`, schematic, revision 073b83c at tt and 8985e6a at ss and ff, whose devices are the same, 2.35 pF filter) locked at every corner with a static phase error of 0.48 to 0.57 ps and 0.53 to 1.23 ps of deterministic jitter, but missed rows that the first line met, as given in the next table against the sign-off run of revision 607036a.

| Figure | Limit | tt 607036a | tt rebuilt | ss 607036a | ss rebuilt | ff 607036a | ff rebuilt |
|---|---|---:|---:|---:|---:|---:|---:|
| bandwidth (MHz) | 20 to 50 | 36.56 | 19.16 | 24.11 | 21.08 | 46.59 | 40.96 |
| model_agreement (%) | at most 20 | 2.52 | 53.93 | 4.81 | 18.02 | 4.74 | 18.56 |
| loop_spacing (ps) | at most 1 | 2.15 | 3.81 | 3.31 | 8.71 | 1.84 | 1.04 |
| loop_vctrl_drift (mV) | -1 to 1 | 0.13 | 0.97 | 0.19 | 0.30 | -0.06 | 0.93 |
| power (mW) | at most 35 | | 1.64 | | 1.30 | | 2.61 |

The second attempt put the same line on the benches of revision 6368ef7 with a 2.1 pF filter (doc/notes/model-bandwidth-rebuilt-line.md). With the tt preset still in band 2, the loop bench at revision 15772ce gave 22.41 MHz at tt against 31.19 MHz from the model on the same release, so model_agreement was 39.19 % and still missed.

## 2 Cause

The loop bench preset band 2 at tt, the band whose lock point the tune bench puts nearest vmid. Its 2 GHz lock lies at 0.317 V on the line deck, so the start 37 ps early puts vctrl at 0.279 V, at vlo, where the gain of every band is lowest (K of 3.4 to 3.5 /V over the lower third of the window at tt, against 4.3 over the upper third). The first steps of the decay then shrink by 0.93 to 0.95 a cycle and the later ones by about 0.91. The bench's figure is the median ratio of successive steps above 0.3 ps, so the slow start carries it (0.932 a cycle, 22.4 MHz), while the model, whose table comes from the tune deck, starts at the same point but with the tune deck's slope and decays by 0.906.

The band search of rxdll_ctrl stops at the fastest band that reads late at vmid, which is band 3 at tt (the model's cold lock at 2 GHz ends in band 3 at 0.361 V). The first line locked in band 3 at tt on both rules, so its preset was the band that the IP locks in. With the rebuilt line the two rules part at tt, and the bench ran a band and a start that the IP does not use.

## 3 Fix

The loop bench presets band 3 at tt (benches/loop.py), where the line deck locks at 0.355 V, and starts at 0.320 V, 41 ps early. The whole start then lies in the upper two thirds of the window. The mismatch bench and the line's mismatch budget take the same preset. ss (band 1) and ff (band 6) already preset the band that the search picks.

## 4 Runs

The loop bench at revision dd4c1de gave the figures in the next table, with the sign-off run of revision bf8e591 of the first line beside them.

| Figure | Limit | tt bf8e591 | tt | ss bf8e591 | ss | ff bf8e591 | ff |
|---|---|---:|---:|---:|---:|---:|---:|
| locked | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| static phase error (ps) | -8 to 8 | 0.262 | 0.468 | 0.441 | 0.386 | 0.212 | 0.540 |
| deterministic jitter (ps) | at most 1.5 | 0.529 | 1.271 | 0.624 | 0.574 | 0.756 | 0.655 |
| bandwidth (MHz) | 20 to 50 | 38.65 | 36.47 | 24.98 | 27.16 | 44.64 | 49.37 |
| model bandwidth, same release (MHz) | | 36.31 | 37.61 | 25.27 | 26.17 | 48.56 | 52.81 |
| model_agreement (%) | at most 20 | 6.05 | 8.75 | 3.98 | 14.55 | 8.78 | 6.98 |
| loop_vctrl_drift (mV) | -1 to 1 | 0.116 | 0.603 | 0.188 | 0.119 | -0.064 | 0.953 |
| loop_spacing (ps) | at most 1 | 2.15 | 4.25 | 3.312 | 8.63 | 1.837 | 1.055 |
| power (mW) | at most 35 | 0.842 | 1.825 | | 1.304 | | 2.607 |
| CPU (s) | | 846.1 | 180.6 | 638.7 | 115.8 | 864.2 | 177.5 |

The runs of revision d32b8dd repeated every figure to the digit (CPU 191.8, 148.5 and 195.3 s). Every loop row that the first line meets is met. The margins are thin at ff, where the bandwidth is 1.3 % under 50 MHz and the vctrl drift 5 % under 1 mV. The drift at tt and ff is a steady rise of vctrl of about 0.03 mV a cycle that starts after the equaliser's release and is absent at ss, where the equaliser is slowest. It is taken to be the loop following the line while the equaliser works off the rebuilt line's nominal interval error of 3.8 to 4.1 ps rms (doc/notes/vcdl_stage-drain-fins.md), and it was not traced further. The deterministic jitter at tt is 1.27 ps against 0.53 ps with the first line. loop_spacing stays missed and on signoff/pending, and it is worse than with the first line at tt and ss for the same reason as the drift.

## 5 With the rebuilt pump, and status

The rebuilt line and the rebuilt pump of revision ff2a8ea were run together on a trial merge (`signoff sim signoff/rxdll.toml loop --corner CORNER -j 1` and the model bench at ss and ff, schematic). Every loop row was met at tt and ss, but at ff the loop bench read 43.08 MHz against 53.28 MHz from the model, so model_agreement was 23.67 % and missed. The model bench put model_bandwidth_high at 49.49 MHz at ff and model_bandwidth_low at 20.19 MHz at ss.

The cycle-by-cycle step responses of the two ff runs (line alone and line with the new pump) are nearly the same. Over cycles 1 to 14 the transistor steps shrink by about 0.87 a cycle in both (the geometric mean of the step ratios), which is about 44 MHz, while the model's shrink by about 0.85 (52 to 53 MHz). The ratios of successive transistor steps alternate by about 0.1 from cycle to cycle, so the median that the bench takes moves by about 0.015 between runs. With the line alone the median fell at 0.857 (49.37 MHz, 6.98 %), and with the new pump at 0.874 (43.08 MHz, 23.67 %). The figure was therefore decided by the estimator, and the cause given at the time (the model's gain at ff, taken from four tuning points a band) was wrong. A later reading of the same traces found two causes, neither of them in the tuning table, whose 12 mV chords agree with the transistor line's gain within 3 to 4 % (1.325, 1.335 and 1.298 against 1.276 ns/V). First, the median of alternating step ratios: a least-squares fit of the decay over cycles 1 to 14 gives 0.8666 on transistors and about 0.849 in the model, 45.65 against 52.37 MHz, 14.7 % apart instead of 23.67 %. Second, the model's filter capacitance: it was measured on the pump deck, which has no line, and the rebuilt line puts about 0.11 pF of gate on vctrl (28.6 fF a stage, 6.4 % of 1.79 pF). On the transistor trace vctrl moved 1.036e8 V/s per second of phase error against the model's Icp/C of 1.132e8 V/s (a ratio of 0.915, against 0.978 with the first line).

Because the rebuilt pump meets every row with the first line (loop bench at ff 47.27 MHz and 3.56 % with it) and the rebuilt line does not with the rebuilt pump, the first line went back into the IP at revision b13bbce and the rebuilt pump stays. The rebuilt line's cells are those of revision c0584d5. The rebuilt line could return once both causes were mended.

## 6 Return to the IP

The rebuilt line went back into the IP at revision 2074b09 with three repairs around it. The loop bench and the model fit the decay by least squares over 31 held cycles at every corner (revision ebb8083, doc/notes/loop-bandwidth-median.md). The model's C includes the running line's own load on vctrl, measured in the same command (revision 3737c2f, doc/notes/model-capacitance-line-load.md), and the filter was re-centred at 2.05 pF. Two edge-replica stages drive stage 1 and a load stage follows stage 4, which brings the nominal interval error to 0.5 to 0.8 ps rms (revision 2520eee, doc/notes/vcdl_stage-edge-replicas.md). On that revision the loop bench gave 36.13, 24.10 and 47.71 MHz with model_agreement at 11.38, 19.31 and 6.96 % at tt, ss and ff (`signoff sim signoff/rxdll.toml loop --corner CORNER -j 1`, schematic). The sign-off figures are in the datasheet.

