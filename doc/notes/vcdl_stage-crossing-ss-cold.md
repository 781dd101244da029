# vcdl_stage: gain spread at ss and -40 C

## 1 Observation

At the crossing ss_0p665v_m40c (bench tune, schematic) the spread of the line's gain d ln(delay)/d vctrl over window edges and bands was 2.454 on revision 4e1e26d (2.463 on 93463cf), where the row kv_spread allows at most 1.45. The locked corners give 1.07 to 1.20, and the other three crossings gave 1.15 to 1.32. The range rows were met at this crossing (0.47 to 2.74 GHz, least band overlap 50.9 %).

## 2 Reading

The pref and P4 waveforms of the sweep swing rail to rail (-9 mV to 0.674 V), and each of the 40 segments has exactly one P4 rising edge for each pref edge, so the delays are read from clean edges. The gain at each end of the window is given in the next table, from the run on 4e1e26d and from the hot crossing with fast passives for comparison.

| Corner | Band | K at vlo (/V) | K at vhi (/V) |
|---|---|---|---|
| ss_0p665v_m40c | 0 | 2.96 | 6.74 |
| ss_0p665v_m40c | 7 | 3.41 | 6.68 |
| ss_0p665v_125c_rc085 | 0 | 3.86 | 3.49 |
| ss_0p665v_125c_rc085 | 7 | 4.01 | 3.71 |

At -40 C the gain rises steadily across the window in every band, from about 3 /V at vlo (0.265 V) to about 6.8 /V at vhi (0.360 V), while at 125 C it falls slightly over the same window. The band-0 delay per stage goes from 76.4 ps at vlo to 45.7 ps at vhi. The 2 GHz lock point lies in band 0 at 0.310 V, so the loop would run in the steep half of the curve.

## 3 Cause

At ss and 0.665 V the starver devices work near or below threshold across the window. Their gm/I then scales with q/(n k T), which is 1.7 times larger at -40 C than at 125 C, because the kit's models carry no threshold temperature coefficient that would offset it. The floor device's fixed current flattens the gain only at the low end of the window, where it carries most of the current, so the top of the window is left with the starver's full weak-inversion slope.

## 4 Fix needed

The mend is not small. The starvers must be biased further into inversion at the slow supply, which needs a window placed higher (the loop filter's divider) or a floor share that still dominates at vhi (the stage's floor and starver sizes). Either moves the band table, the range rows and kv_spread at all three locked corners, and with them the model and loop figures, so the block was left unchanged. The loop bandwidth at this crossing has not been measured, because the loop bench is not part of the crossing runs.
