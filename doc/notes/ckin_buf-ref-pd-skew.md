# ckin_buf: skew between ref_p and ref_pd

## 1 What was seen

With 2 fF on ref_p and the replica phase buffer alone on ref_pd, ref_pd rose 4.9 ps earlier than ref_p plus half a period at the typical corner.

## 2 Cause

The two paths use the same gates and the same clock loads, so the difference came from the output loads alone. The replica buffer's first inverter (nfin 3) presents about 0.5 fF, and an added 1 fF on ref_pd moved the skew by 3.1 ps, so ref_pd moves about 3 ps per fF.

## 3 Fix

The bench pads ref_pd with 1.6 fF so that it carries the same load as ref_p, which leaves a skew of -0.45 ps. The skew becomes static phase error of the main loop, so the top level must load ref_pd exactly as the first stage loads ref_p, with a padding capacitor beside the replica buffer if needed.

The top level now loads ref_pd with two phase-buffer inputs (6+6 fins in all, as a stage input on ref_p), and the clocks bench does the same, so the padding capacitor is no longer used.
