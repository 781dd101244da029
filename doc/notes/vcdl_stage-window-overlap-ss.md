# vcdl_stage: band overlap inside the narrowed window at ss

## 1 Observation

The window bench (`signoff sim signoff/rxdll.toml window --corner ss_0p665v_125c`, schematic) misses window_band_overlap (at least 10 %) at ss with the rebuilt line. It read -6.34 % at revision 2074b09 and -12.45 % with the edge replicas of revision 19ebf55. In both runs the comparators narrow the window from 95.0 mV to [0.2773, 0.3524] V (below sigma 4.06 mV, above sigma 2.54 mV, 19.95 mV in all), and the least overlap is between bands 0 and 1, which leave a gap inside that window. The band ranges inside the narrowed window are given in the next table.

| Band | 2074b09 low (GHz) | 2074b09 high (GHz) | 19ebf55 low (GHz) | 19ebf55 high (GHz) |
|---:|---:|---:|---:|---:|
| 0 | 2.171 | 2.881 | 2.125 | 2.811 |
| 1 | 1.610 | 2.138 | 1.552 | 2.061 |
| 2 | 1.259 | 1.681 | 1.206 | 1.607 |

On the whole window the tune bench gives 15.4 % at 2074b09 (doc/blocks/vcdl_stage.md, section 3) and 11.98 % at 19ebf55, so the tune row band_overlap is met in both.

## 2 Cause

Band 0 has no band capacitor, so its step to band 1 (Cb0, 4.2 fF on about 11.4 fF of fixed output load) is the largest relative step of the ladder: at ss and 0.328 V the stage delay goes from 48.5 to 66.3 ps (x 1.37), while one band spans x 1.41 over the whole window and about x 1.30 over the narrowed one. The 20 mV that the comparators take from the window is therefore more than the overlap that the ladder leaves at ss.

With the edge replicas every stage sees a starved stage's edges. Stage 1 no longer runs short, and it ran shorter in the heavier bands, so band 1 slowed by 3.6 % and band 0 by 2.2 %, which widened the gap from 33 to 64 MHz.

## 3 Fix

With a binary ladder the largest relative steps are the early ones, and the overlap at ss needs every step below about x 1.29 inside the narrowed window. Taking delay as proportional to the output load (about 11.4 fF fixed, from the band 0 to 1 step), the ladder was re-planned to steps of about x 1.27 at the early codes, with C0 raised so that band 7 still reaches below 1.6 GHz at ff. The band capacitors are given in the next table, with the switch instances scaled to the capacitance.

| Capacitor | Before (fF) | After (fF) | Switch instances, after |
|---|---:|---:|---:|
| C0 (fixed) | 2.5 | 3.3 | |
| Cb0 | 4.2 | 3.2 | 5 |
| Cb1 | 8.4 | 7.1 | 10 |
| Cb2 | 16.8 | 16.0 | 23 |

A first try with Cb0 of 3.2 fF and Cb1 of 7.4 fF on the old C0 gave 7.06 % at ss, limited by the steps from band 1 to 2 (x 1.31) and band 3 to 4 (x 1.30). The window bench with the table's values (schematic, the tree of revision 5593ffb with the new ladder) gave the figures in the next table.

| Figure | tt | ss | ff | Limit |
|---|---:|---:|---:|---|
| window_band_overlap (%) | 41.44 | 18.64 | 58.02 | at least 10 |
| window_range_low (GHz) | 0.916 | 0.606 | 1.488 | at most 1.6 |
| window_range_high (GHz) | 3.762 | 2.618 | 5.432 | at least 2.4 |

The tune bench meets every row at both wire loads (ss: overlap 35.0 %, range_high 2.683 GHz and 2.576 GHz with 2x wire; ff: range_low 1.425 GHz). The 2 GHz lock points on the line deck moved to 0.349 V at tt (band 3), 0.337 V at ss (band 1) and 0.351 V at ff (band 6), and the loop presets follow them.
