# model: loop bandwidth over 50 MHz at the fast corner

## 1 Observation

The model bench at ff_0p735v_m40c gave a phase-step bandwidth of 42.2 to 53.9 MHz over 1.6 to 2.4 GHz (model, `signoff sim signoff/rxdll.toml model --corner ff_0p735v_m40c`). The highest figure came at 2.0 GHz in band 7, where the search stops at the slowest band, and the lowest at 1.6 GHz, also in band 7. tt gave 31.6 to 39.8 MHz and ss 23.7 to 27.5 MHz, so the spread from ss to ff is about 2.3 to 1.

## 2 Cause

At ff the filter capacitor is 15 % low (1.7 pF) and the pump delivers 200 uA against 191 uA at tt, while the line's gain at the lock point stays near 4.3 /V. The decay a cycle falls to 0.845 at 2 GHz, against 0.883 at tt. The loop is centred about 20 % too high for the fast corner, the same excess that the transistor loop run showed as 65.4 MHz at ff (doc/notes/loop-fast-corner.md).

## 3 Fix

None is made in the model bench. The pump, bias and filter are being recentred, and the bench takes their currents and capacitor from the block runs at each corner, so the figure moves with that work. Until then model_bandwidth_high stays on the pending list.
