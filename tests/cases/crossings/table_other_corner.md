| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest reference frequency reached inside the control window | at most 1.6 | 1.4622 | GHz | ff_0p735v_m40c | 1.4622 | 1.4622 | met on the schematic |
| Spread of the line's gain d ln(delay)/d vctrl over window edges and bands | at most 1.45 | 1.2026 |  | ss_0p665v_125c | 1.2026 | 1.2026 | met on the schematic |
