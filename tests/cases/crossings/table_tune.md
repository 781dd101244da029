| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest reference frequency reached inside the control window | at most 1.6 | 0.47659 | GHz | ss_0p665v_m40c wire_scale=1.0 | 0.47659 | 0.47659 | met on the schematic |
| Lowest reference frequency, every wire load doubled | at most 1.6 | 0.47659 | GHz | ss_0p665v_m40c wire_scale=1.0 | 0.47659 | 0.47659 | met on the schematic |
| Spread of the line's gain d ln(delay)/d vctrl over window edges and bands | at most 1.45 | 2.4627 |  | ss_0p665v_m40c wire_scale=1.0 | 2.4627 | 2.4627 | missed on the schematic |
