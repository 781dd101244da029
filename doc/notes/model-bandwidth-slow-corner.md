# Model: loop bandwidth at the slow corner

## 1 What was seen

With the 2.5 pF filter, the model bench at ss_0p665v_125c (`signoff sim signoff/rxdll.toml model --corner ss_0p665v_125c`, model fitted to the schematic's block runs) gave bw_low_mhz = 19.27 MHz against the specification's 20 MHz. The lowest case is band 2 locked at 2.12 GHz, 5 % inside vhi (decay 0.934 a cycle). The cold locks at 1.6, 2.0 and 2.4 GHz gave 21.9 to 22.5 MHz and the window-edge cases 20.0 to 22.4 MHz. With the 2 pF filter the same bench had given 23.8 MHz at ss and 53.9 MHz at ff.

## 2 Cause

The pump current is fixed (178 uA at ss, 191 uA at tt), so the bandwidth follows the line's gain at the lock point over the bands and the window. The 2.5 pF filter centres the transistor loop at 2 GHz (23.4 MHz at ss, 42.9 MHz at ff in the loop runs), but the line's gain is lowest near vhi in the slower bands, and that case falls 0.7 MHz short at ss. Over all three corners the model spans about 19.3 to 42.8 MHz, a ratio of 2.2:1, close to the 2.5:1 that 20 to 50 MHz allows.

## 3 Fix

Not fixed. A capacitor between 2 pF and 2.5 pF trades the ss margin against ff (53.9 MHz at 2 pF). The lasting fix is a pump current that tracks the line's gain, from a replica of the starving branch, which removes the spread of the gain over bands, window and corners (doc/notes/loop-fast-corner.md, section 3). Attempt 1 of 3.
