# Closed loop at the ends of the frequency range

## 1 Runs

The loop bench was run at tt_0p70v_25c with the reference at 1.6 and 2.4 GHz (`make loop-range`, which is `signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c --at f_ref_ghz=1.6,2.4`, schematic, 104 cycles). The two figures below came from that command run once for each frequency.. The presets are the tune bench's bands at tt (band 4 at 1.6 GHz, band 2 at 2.4 GHz) with vctrl started 28 and 40 mV below the lock point. The run is outside CI, because it costs about 25 CPU minutes a frequency.

## 2 Figures

The figures of the two runs and of the 2 GHz run at the same corner are given in the next table.

| Figure | 1.6 GHz | 2.0 GHz | 2.4 GHz |
|---|---:|---:|---:|
| locked | 1 | 1 | 1 |
| start_error_ps | 45.34 | 42.08 | 41.92 |
| bw_mhz | 38.46 | 35.28 | 36.88 |
| dj_ps | 1.107 | 0.575 | 0.609 |
| spe_ps | 0.041 | 0.167 | 0.414 |
| spacing_ps | 2.216 | 2.179 | 1.967 |
| vctrl_drift_mv | -0.283 | -0.109 | 0.454 |
| cpu_s | 1353 | 1751 | 1177 |

## 3 Reading

The loop locks under the full lock rule at both ends. The deterministic jitter stays within the 1.2 ps budget, though at 1.6 GHz it is nearly twice the 2 GHz figure. Which share of it comes from the equaliser's updates was not analysed, and it should be read again once the reworked equaliser is in the deck. The bandwidth moves by less than 10 % over the range, as the first-order loop predicts, because its -3 dB frequency depends on the pump current, the capacitor and the line's gain at the lock point but not on the reference period. The spacing is missed at every frequency for the reason given in doc/notes/loop-spacing.md.
