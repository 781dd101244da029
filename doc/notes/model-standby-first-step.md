# Model: standby deck fails its first time step at ff with the rebuilt line

## 1 Observation

With the rebuilt line of revision 63a6d77 on the present benches, the model bench at ff_0p735v_m40c (`signoff sim signoff/rxdll.toml model --corner ff_0p735v_m40c`, schematic) stopped in the standby deck's droop run with "Timestep too small; initial timepoint: trouble with node ibias". The same deck ran at tt and ss, and with the first line at every corner.

## 2 Cause

The standby deck starts from zero under uic with vdd and vctrl applied, so the first step charges every node of the stopped line at once. The rebuilt stage carries three times the current on many more instances, and with the 0.2 ns first step of the analysis the solver did not converge at -40 C. Copies of the deck run for 40 ns showed the same failure with the second stage-4 dummy removed and with a larger iteration limit (itl4 = 200). They ran with initial conditions on the bias nodes, and with a 10 ps first step and the maximum step unchanged.

## 3 Fix

The analysis line of the standby deck (benches/model.py) takes a 10 ps first step. The maximum step of each run (20 ns for the two 10 us runs, 0.2 ns for the preset run) is unchanged. The model bench then ran at every corner, with the droop and relock figures of the runs in doc/notes/vcdl_stage-loop-bandwidth.md, section 4.
