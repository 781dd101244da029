# Closed loop at the ends of the frequency range

## 1 Runs

The loop bench was run at tt_0p70v_25c with the reference at 1.6 and 2.4 GHz (`make loop-range`, which is `signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c --at f_ref_ghz=1.6,2.4`, schematic, 2.35 pF filter, revision 432971d). The presets are the tune bench's bands at tt (band 4 at 1.6 GHz, band 2 at 2.4 GHz) with vctrl started below the lock point. The run is outside CI, because it costs about 27 CPU minutes a frequency. The target exits with an error, because loop_spacing is missed at both frequencies.

## 2 Figures

The figures of the two runs and of the 2 GHz run of the sign-off run of revision 8c57b3d at the same corner are given in the next table.

| Figure | 1.6 GHz | 2.0 GHz | 2.4 GHz |
|---|---:|---:|---:|
| locked | 1 | 1 | 1 |
| start_error_ps | 45.30 | 42.05 | 41.88 |
| bw_mhz | 35.57 | 37.52 | 38.94 |
| model_bw_mhz | 35.76 | 36.28 | 36.84 |
| agreement_pct | 2.04 | 3.32 | 5.39 |
| dj_ps | 1.114 | 0.599 | 0.610 |
| spe_ps | 0.053 | 0.165 | 0.386 |
| spacing_ps | 2.208 | 2.177 | 1.969 |
| vctrl_drift_mv | -0.258 | -0.119 | 0.418 |
| power_mw | 0.79 | 0.84 | 0.879 |
| cpu_s | 1692 | 1618 | 1535 |

## 3 Reading

The loop locks under the full lock rule at both ends, and the model agrees with the transistors within 5.4 %. The deterministic jitter stays within the 1.2 ps budget, though at 1.6 GHz it is nearly twice the 2 GHz figure, as it was with the 2.5 pF filter (1.107 ps at revision f97895b). Which share of it comes from the equaliser's updates was not analysed. The bandwidth moves by less than 10 % over the range, as the first-order loop predicts, because its -3 dB frequency depends on the pump current, the capacitor and the line's gain at the lock point but not on the reference period. The spacing is missed at every frequency for the reason given in doc/notes/loop-spacing.md.
