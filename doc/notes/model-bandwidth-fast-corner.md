# model: loop bandwidth over 50 MHz at the fast corner

## 1 Observation

The model bench at ff_0p735v_m40c gave a phase-step bandwidth of 42.2 to 53.9 MHz over 1.6 to 2.4 GHz (model, `signoff sim signoff/rxdll.toml model --corner ff_0p735v_m40c`). The highest figure came at 2.0 GHz in band 7, where the search stops at the slowest band, and the lowest at 1.6 GHz, also in band 7. tt gave 31.7 to 39.7 MHz and ss 23.8 to 27.6 MHz, so the spread from ss to ff is about 2.3 to 1.

## 2 Cause

At ff the filter capacitor is 15 % low (1.7 pF) and the pump delivers 200 uA against 191 uA at tt, while the line's gain at the lock point stays near 4.3 /V. The decay a cycle falls to 0.845 at 2 GHz, against 0.883 at tt. The spread of 2.3 to 1 from the lowest ss figure to the highest ff figure fits inside 20 to 50 MHz, but its geometric centre lies at 35.8 MHz, 13 % above that of the window (31.6 MHz). The transistor loop run showed the same excess as 65.4 MHz at ff (doc/notes/loop-fast-corner.md).

## 3 Fix

None is made in the model bench, which takes the pump currents and the capacitor from the block runs at each corner. Lowering the pump current or raising the capacitor by about 13 % would centre the spread, which would leave about 21 MHz at ss and 48 MHz at ff. model_bandwidth_high stays on the pending list until the loop is recentred.
