# Model: pump current over filter capacitance against the loop's vctrl slope

## 1 Figure

The loop bench fits the change of vctrl over each held cycle against that cycle's phase error by least squares, with an intercept for leakage and the pump's static charge (measure.control_slope). vctrl is read at each reference edge, and the pump's charge for a late feedback edge lands 30 to 60 ps after that edge, so each step holds exactly one cycle's charge. The slope is printed against the model's Icp/C as vctrl_slope_ratio, which the row model_vctrl_slope holds to 0.98 to 1.02.

## 2 What was seen

The run of `signoff sim signoff/rxdll.toml loop --corner ff_0p735v_m40c` at revision ebb8083 (schematic against the model fitted to the same corner's block runs) gave 0.1074 mV/ps on the transistor trace against an Icp/C of 0.1132 mV/ps (203.0 uA on 1.793 pF), a ratio of 0.9491. tt and ss were not run.

## 3 Cause

The model's C is measured on the pump deck, which has no delay line. The line puts about 0.11 pF of gate on vctrl (plan review, DR-47), 6 % of the filter at ff, so the model's Icp/C reads high by about that much.

## 4 Fix

From revision 3737c2f the model's C is the pump deck's figure plus the running line's own load on vctrl, measured on benches/vctrl_load.sp in the same command (doc/notes/model-capacitance-line-load.md). With it the ratio reads 1.0233, 1.003 and 1.0484 at tt, ss and ff on the line of revision 2520eee. The fit over the large errors alone is within 1 % at ff, and what is left comes from the smallest errors (doc/notes/model-vctrl-slope-tt-replicas.md). The row stays on signoff/pending.
