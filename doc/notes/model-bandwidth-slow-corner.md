# Model: loop bandwidth at the slow corner

## 1 What was seen

With a 2.5 pF filter, the model bench at ss_0p665v_125c (`signoff sim signoff/rxdll.toml model --corner ss_0p665v_125c`, model fitted to the schematic's block runs) gave bw_low_mhz = 19.27 MHz against the specification's 20 MHz. The lowest case was band 2 locked at 2.12 GHz, 5 % inside vhi (decay 0.934 a cycle). The highest figure of any run was the ff loop bench's 42.89 MHz at 2 GHz, so the corners, the frequency range and the bands spanned 19.3 to 42.9 MHz, a ratio of 2.2:1 against the 2.5:1 that 20 to 50 MHz allows.

## 2 Cause

The pump current is fixed (178 uA at ss, 191 uA at tt, 200 uA at ff), so the bandwidth follows the line's gain at the lock point and the capacitor's spread. The line's gain is lowest near vhi in the slower bands, and the capacitor is 15 % high at ss. The 2.5 pF value had been chosen from the 2 GHz loop runs alone, which put the slow-band case at the window edge 0.7 MHz short.

## 3 Fix

The capacitor is 2.3 pF, which places the 2.2:1 spread near the geometric centre of the window. The model bench (schematic block runs, 2.3 pF) gave the figures in the next table.

| Corner | bw_low_mhz | bw_high_mhz |
|---|---:|---:|
| tt_0p70v_25c | 27.89 | 33.92 |
| ss_0p665v_125c | 20.77 | 24.18 |
| ff_0p735v_m40c | 35.44 | 46.31 |

The margin is 3.9 % at the low end and 7.4 % at the high end. A fixed capacitor cannot hold the 22 to 45 MHz aimed for at 2 GHz and also cover the bands and the frequency range, because the spread itself is 2.2:1. A pump current proportional to absolute temperature would cancel the q/kT part of the line's gain (doc/notes/loop-fast-corner.md, section 3) and is the way to a wider margin. This was attempt 2 of 3.
