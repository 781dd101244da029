# Closed loop at the ends of the frequency range

## 1 Runs

The loop bench was run at tt_0p70v_25c with the reference at 1.6 and 2.4 GHz (`make loop-range`, which is `signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c --at f_ref_ghz=1.6,2.4`, schematic, 2.35 pF filter). The presets are the tune bench's bands at tt (band 4 at 1.6 GHz, band 2 at 2.4 GHz) with vctrl started below the lock point. The run is outside CI, because it costs about 22 to 28 CPU minutes a frequency. The target exits with an error, because loop_spacing is missed at both frequencies. It was run at revision 432971d, and again at revision 34ff1b0, after the window keeper in eq_clockgen and the averagers' output switches.

## 2 Figures

The figures of the runs at revision 34ff1b0, beside the 2 GHz run of the sign-off run of revision dbca193 at the same corner and the two runs of revision 432971d, are given in the next table.

| Figure | 1.6 GHz | 2.0 GHz | 2.4 GHz | 1.6 GHz, 432971d | 2.4 GHz, 432971d |
|---|---:|---:|---:|---:|---:|
| locked | 1 | 1 | 1 | 1 | 1 |
| start_error_ps | 45.37 | 42.12 | 41.95 | 45.30 | 41.88 |
| bw_mhz | 37.64 | 36.56 | 40.45 | 35.57 | 38.94 |
| model_bw_mhz | 35.76 | 36.28 | 36.84 | 35.76 | 36.84 |
| agreement_pct | 5.00 | 2.52 | 8.91 | 2.04 | 5.39 |
| dj_ps | 0.896 | 0.503 | 0.602 | 1.114 | 0.610 |
| spe_ps | 0.100 | 0.253 | 0.531 | 0.053 | 0.386 |
| spacing_ps | 2.232 | 2.153 | 1.930 | 2.208 | 1.969 |
| vctrl_drift_mv | -0.144 | 0.130 | 0.841 | -0.258 | 0.418 |
| power_mw | 0.79 | 0.84 | 0.879 | 0.79 | 0.879 |
| cpu_s | 1414 | 1622 | 1261 | 1692 | 1535 |

## 3 Reading

The loop locks under the full lock rule at both ends, and the model agrees with the transistors within 8.9 %. The deterministic jitter stays within the 1.2 ps budget; at 1.6 GHz it fell from 1.114 to 0.896 ps with the window keeper and the output switches, still nearly twice the 2 GHz figure, as it was with the 2.5 pF filter (1.107 ps at revision f97895b). Which share of the jitter comes from the equaliser's updates was not analysed. The vctrl drift at 2.4 GHz (0.841 mV) is inside the 1 mV of the lock rule with little margin. The bandwidth moves by about 10 % over the range (36.6 to 40.5 MHz), as the first-order loop predicts, because its -3 dB frequency depends on the pump current, the capacitor and the line's gain at the lock point but not on the reference period. The spacing is missed at every frequency for the reason given in doc/notes/loop-spacing.md.
