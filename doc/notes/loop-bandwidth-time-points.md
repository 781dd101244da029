# Closed loop: bandwidth figure moved by the time points alone

## 1 What was seen

Each lane's four samplers were rewritten as one sampler_load with m=4, which is the same circuit. The loop bench at tt (`signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c`, revision b356aab, schematic) then gave the figures in the next table, beside the sign-off run of 607036a. The composed loop deck was also run by hand (`ngspice -b`) at revision ae02e70 and with m=4 but without KLU, and the bench's own evaluation was applied to both, with the model run of b356aab for the agreement.

| Figure | 607036a, sign-off | ae02e70, SPARSE | m=4, SPARSE | b356aab, m=4 and KLU |
|---|---:|---:|---:|---:|
| locked | 1 | 1 | 1 | 1 |
| spe_ps | 0.253 | 0.253 | 0.256 | 0.259 |
| dj_ps | 0.503 | 0.503 | 0.514 | 0.496 |
| spacing_ps | 2.153 | 2.153 | 2.151 | 2.149 |
| power_mw | 0.84 | 0.84 | 0.84 | 0.84 |
| decay_per_cycle | | 0.8916 | 0.8862 | 0.8862 |
| bw_mhz | 36.56 | 36.56 | 38.51 | 38.51 |
| agreement_pct | 2.52 | 2.51 | 5.42 | 5.41 |

Every row still holds (bandwidth 20 to 50 MHz, agreement at most 20 %). The hand runs reproduce the sign-off run, and KLU leaves the bandwidth where the m=4 form put it.

## 2 Cause

A deck of one phase buffer and its lane wire, with four two-device samplers beside one m=4 sampler_load on the same time points, gave far-end waveforms within 66 pV, so the circuit is unchanged. The m=4 deck takes other time points (31558 accepted against 30778 over the run). The bandwidth was then the median of about 30 ratios of successive cycle-to-cycle steps of the phase error, and those ratios scatter from 0.68 to 1.02 as the steps fall towards 0.5 ps. Their median moved from 0.8916 to 0.8862, and the bandwidth moves about 0.35 MHz for each 0.001 of it.

## 3 Next step

The bandwidth figure of the loop bench carries about 5 % of numerical spread at tt, which any change of time points can show. A fit over the whole held decay would make it steadier. That fit replaced the median at revision ebb8083 (doc/notes/loop-bandwidth-median.md).
