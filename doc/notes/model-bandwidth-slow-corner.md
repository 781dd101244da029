# Model: loop bandwidth at the slow corner

## 1 What was seen

With a 2.5 pF filter, the model bench at ss_0p665v_125c (`signoff sim signoff/rxdll.toml model --corner ss_0p665v_125c`, model fitted to the schematic's block runs) gave bw_low_mhz = 19.27 MHz against the specification's 20 MHz. The lowest case was band 2 locked at 2.12 GHz, 5 % inside vhi (decay 0.934 a cycle). The highest figure of any run was the ff loop bench's 42.89 MHz at 2 GHz, so the corners, the frequency range and the bands spanned 19.3 to 42.9 MHz, a ratio of 2.2:1 against the 2.5:1 that 20 to 50 MHz allows.

## 2 Cause

The pump current is fixed (178 uA at ss, 191 uA at tt, 200 uA at ff), so the bandwidth follows the line's gain at the lock point and the capacitor's spread. The line's gain is lowest near vhi in the slower bands, and the capacitor is 15 % high at ss. The 2.5 pF value had been chosen from the 2 GHz loop runs alone, which put the slow-band case at the window edge 0.7 MHz short.

## 3 Fix

The capacitor is 2.35 pF. The model's lowest case bounds it from above and the ff loop run from below, as the runs in the next table show (`signoff sim signoff/rxdll.toml model` and `loop`, schematic block runs and decks).

| Capacitor | model bw_low_mhz, ss | model bw_high_mhz, ff | loop bw_mhz, ff (2 GHz) |
|---|---:|---:|---:|
| 2.5 pF | 19.27 | 42.4 | 42.89 |
| 2.3 pF | 20.77 | 46.31 | 50.03 |
| 2.35 pF | 20.35 | not run | 46.23 |

At 2.35 pF the lowest bandwidth is 1.7 % above 20 MHz and the highest 7.5 % below 50 MHz. The ff loop figure moved more than the capacitor between 2.3 and 2.35 pF, because its decay is fitted over 15 cycles only. The corners, the frequency range and the bands span 2.3:1 with a fixed pump current, so a fixed capacitor can neither hold 22 to 45 MHz at 2 GHz nor give a wide margin at both ends.

## 4 Next step

A pump current proportional to absolute temperature over a resistor would cancel the q/kT part of the line's gain and leave the 1.35:1 of the resistor and capacitor spread, so the span would fall to about 1.8:1 (doc/notes/loop-fast-corner.md, section 3). It has not been built. The row is met with the 2.35 pF capacitor (attempt 2).
