# vcdl_stage: gain spread at ss and -40 C

## 1 Observation

At the crossing ss_0p665v_m40c (`make crossings`, bench tune, schematic) the spread of the line's gain d ln(delay)/d vctrl over window edges and bands was 2.46, where the row kv_spread allows at most 1.45. The locked corners gave 1.07 to 1.20, and the other three crossings gave 1.14 to 1.32. The range rows were met at this crossing (0.48 to 2.82 GHz, least band overlap 49 %).

## 2 Reading

The pref and P4 waveforms of the sweep swing rail to rail (-5 mV to 0.672 V), and each of the 40 segments has exactly one P4 rising edge for each pref edge, so the delays are read from clean edges. The gain at each end of the window is given in the next table, from the same run and from the hot crossing with fast passives for comparison.

| Corner | Band | K at vlo (/V) | K at vhi (/V) |
|---|---|---|---|
| ss_0p665v_m40c | 0 | 2.94 | 6.71 |
| ss_0p665v_m40c | 7 | 3.36 | 6.70 |
| ss_0p665v_125c_rc085 | 0 | 3.87 | 3.53 |
| ss_0p665v_125c_rc085 | 7 | 4.02 | 3.71 |

At -40 C the gain rises steadily across the window in every band, from about 2.9 /V at vlo (0.265 V) to about 6.9 /V at vhi (0.360 V), while at 125 C it falls slightly over the same window. The band-0 delay per stage goes from 74.0 ps at vlo to 44.3 ps at vhi. The 2 GHz lock point lies in band 0 at 0.304 V, so the loop would run in the steep half of the curve.

## 3 Likely cause

At ss and 0.665 V the starver devices work near or below threshold across the window. Their gm/I then scales with q/(n k T), which is 1.7 times larger at -40 C than at 125 C, because the kit's models carry no threshold temperature coefficient that would offset it. The floor device's fixed current flattens the gain only at the low end of the window, where it carries most of the current, so the top of the window is left with the starver's full weak-inversion slope. A fix needs the starver biased further into inversion at the slow supply (a lower threshold or a wider window placed higher), or a floor share that still dominates at vhi. The block was not changed here. The loop bandwidth at this crossing was not measured, because the loop bench is not part of these runs.
