# Closed loop: bandwidth and jitter over the corners

## 1 What was seen

The first sign-off run (bench loop, schematic, 2 pF filter) gave 49.0 MHz at tt_0p70v_25c, 34.2 MHz at ss_0p665v_125c and 65.4 MHz at ff_0p735v_m40c (limit 20 to 50 MHz), and a deterministic jitter of 0.80, 1.17 and 1.68 ps (limit 1.5 ps).

## 2 Cause

The decay was read while the trims drifted off a disturbed preset and while the equaliser made its first updates (doc/notes/loop-start-preset.md), so those figures were not the main loop's own. Short loop runs with a consistent preset and the equaliser held (34 cycles, 2 pF, schematic) gave the decay per cycle and bandwidth in the next table.

| Corner | Start error (ps) | Decay per cycle | Bandwidth (MHz) |
|---|---:|---:|---:|
| tt_0p70v_25c | 42.0 | 0.869 | 44.7 |
| ss_0p665v_125c | 27.3 | 0.909 | 30.6 |
| ff_0p735v_m40c | 27.4 | 0.844 | 54.1 |

The ratio of the fast to the slow corner is 1.77. The capacitor (15 % low at ff, 15 % high at ss) gives 1.35 of it and the pump current (200 uA at ff against 178 uA at ss) 1.12. The rest is the line's gain at the lock point, which is higher when cold because the starving devices run near weak inversion, where gm/I scales with q/kT. With a fixed pump current the spread cannot be reduced below this ratio, so the loop can only be centred in the window.

## 3 Fix

The filter capacitor is raised from 2 pF to 2.5 pF, which puts the geometric centre of the corners near 32 MHz and, from the short runs, gives about 24 MHz at ss, 35 MHz at tt and 43 MHz at ff, inside 22 to 45 MHz. The larger capacitor also reduces the pump's kick on vctrl by a fifth.

A pump current that tracks the line's gain would remove most of the remaining spread. A current proportional to absolute temperature, set by a device pair in weak inversion, cancels the q/kT term of the gain, but it carries the resistor's spread, which moves the same way as the capacitor's. That is the next step if the corners or the frequency range leave too little margin.

The deterministic jitter at ff comes mostly from the equaliser's updates, whose gain is being reworked in the equaliser blocks. The loop run's figures with the 2.5 pF filter are in the datasheet and in section 4.

## 4 Loop runs with the 2.5 pF filter

The figures of `signoff sim signoff/rxdll.toml loop --corner CORNER` (schematic, 2 GHz) are given in the next table.

| Corner | Cycles | bw_mhz | decay_per_cycle | dj_ps | spe_ps | locked |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 104 | 35.28 | 0.8952 | 0.575 | 0.167 | 1 |
| ss_0p665v_125c | 104 | 23.40 | 0.9292 | 0.716 | 0.184 | 1 |
| ff_0p735v_m40c | 88 | 42.89 | 0.8741 | 0.976 | 0.191 | 1 |

From 1 - a = Icp K (T/2) / C, with the pump bench's currents at vmid and the corner's capacitor, these runs imply a line gain K of 5.5 /V at tt, 4.6 /V at ss and 5.4 /V at ff, 1.2 to 1.3 times what the tune bench reads at the lock point. That difference was not resolved, so the capacitor was sized from the loop's own decay. Every corner lies inside 22 to 45 MHz at 2 GHz, with 1.4 MHz to spare at ss and 2.1 MHz at ff, and the deterministic jitter is within the 1.2 ps budget at every corner. The spread over 1.6 to 2.4 GHz and over the bands is the model's to show (rows model_bandwidth_low and model_bandwidth_high).

The model's slowest case over the bands and the frequency range later fell 0.7 MHz short at ss with 2.5 pF, so the capacitor is now 2.35 pF, which keeps the ff loop run inside 50 MHz (doc/notes/model-bandwidth-slow-corner.md). The sign-off figures with 2.35 pF are in the datasheet.
