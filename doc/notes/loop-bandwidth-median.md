# Closed loop: bandwidth read from a median of alternating step ratios

## 1 What was seen

The loop bench took the main loop's decay a cycle as the median of the ratios of successive cycle-to-cycle steps of the phase error, with the equaliser held, and the model comparison read the model's decay in the same way. At ff with the rebuilt line the held steps do not shrink by one ratio. After a first ratio of 0.58 they alternate between about 0.81 and 0.93 (0.854, 0.888, 0.851, 0.882, 0.874, 0.851, 0.887, 0.884, 0.806, 0.906, 0.816, 0.929), so the median depends on which of the two families holds the middle value. Over the 15 held cycles of that bench it gave 0.8736 on the transistor trace and 0.8462 in the model, 23.67 % apart in bandwidth, against the 20 % of model_agreement (plan review, DR-46). Near a decay of 0.86 the bandwidth moves 372 MHz per unit of decay. A synthetic 35 ps decay of 0.867 with a 60 fs alternating ripple read 43.6 or 46.3 MHz, depending only on the ripple's phase.

## 2 Cause

A median of ratios uses two or three cycles of the record, and with an alternating disturbance it picks one phase of the alternation. At ff the equaliser was held for only 16 cycles, so the fit of a static offset had little settled record to work with either.

## 3 Fix

The decay is fitted by least squares as final + step a^n over the whole held record, the first cycle after the release left out and a static offset allowed for (measure.step_decay). The same estimator reads the transistor trace and the model trace over the same cycles in loop.compare, and the model bench's bandwidth rows read the model's steps with it (modelfit.step_bandwidth). The median estimator is removed. With the ripple case above, both phases read within 0.15 % of the true 45.5 MHz (tests/test_measure.py).

The equaliser is now held for 32 cycles at every corner. ff runs 104 cycles instead of 88, so the 64 cycles after the release and the 32-cycle measuring window are kept. Priced from the run below, the 16 extra cycles cost about 120 of its 810 CPU seconds (776 s for the 104 cycles of the loop deck on a shared machine), so the ff bench takes about 17 % longer than with 88 cycles.

## 4 Run

The figures of `signoff sim signoff/rxdll.toml loop --corner ff_0p735v_m40c` at revision ebb8083 (schematic, model fitted to the same corner's block runs) are given in the next table, beside the two estimators applied to the same traces. The first 15 held cycles of this run repeat the step ratios and the 23.67 % of section 1.

| Estimator and cycles | Transistor decay | Model decay | Transistors (MHz) | Model (MHz) | Apart (%) |
|---|---:|---:|---:|---:|---:|
| median, 15 held cycles | 0.8736 | 0.8462 | 43.08 | 53.28 | 23.67 |
| median, 31 held cycles | 0.8638 | 0.8479 | 46.69 | 52.63 | 12.72 |
| fit, 15 held cycles | 0.8678 | 0.8493 | 45.20 | 52.10 | 15.27 |
| fit, 31 held cycles (the bench) | 0.8613 | 0.8498 | 47.62 | 51.93 | 9.05 |

The bench printed bw_mhz = 47.62, model_bw_mhz = 51.93 and agreement_pct = 9.05 (the normalised responses are at most 3.99 % of the step apart). The fit's residual is 100 fs rms on a fitted step of 28.6 ps. It is not white: it changes sign three times over the held cycles, so the held response is not exactly one exponential, and the fitted decay is the one that follows the whole record best. Its cause was not looked into.

The model bench at ss (`signoff sim signoff/rxdll.toml model --corner ss_0p665v_125c`, revision ebb8083) gave 20.87 to 24.56 MHz with the fit, where the median on the same model steps gives 20.19 to 24.27 MHz.
