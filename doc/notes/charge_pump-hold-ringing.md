# Pump bench: trapezoidal ringing in the held current

## 1 Observation

With up held on and vctrl on an ideal source, the pump current alternated between 190.6 uA and 196.9 uA on successive time points for the whole hold. Reading the waveform at arbitrary times gave values anywhere in that range.

## 2 Cause

The capacitance on the output node is driven by an ideal source. The trapezoidal rule does not damp the step-to-step error of such a stiff node, so its current rings with a sign change every step. A rerun with gear integration gave a steady 193.7 to 194.0 uA.

## 3 Fix

The bench takes the time average over many steps, which equals the midpoint of the ringing (193.8 uA), and it keeps trap integration as every bench does. The pump current is read on its own ammeter (vpump), so the 2 pF filter capacitor's ringing is kept out of the figure. Each hold level is a separate short run from its own operating point, because stepping vctrl inside one run also stalled the time step.
