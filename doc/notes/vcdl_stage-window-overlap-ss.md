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

None is in the IP yet. A first band step smaller than the others (Cb0 below the binary weight, or a fixed capacitor on band 0 alone) centres it, but a linear ladder with a smaller unit raises f_low at ff (1.352 GHz with the present ladder, against at most 1.6), so the ladder has to be re-planned with the range rows at every corner and both wire loads. The row stands on signoff/pending until then.
