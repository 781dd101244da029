# ckin_buf: output drivers scaled to the heavier stage input

## 1 Observation

The rebuilt stage has an input of 24+24 fins, four times the first design's. To give stage 1
the edges it had before, the ref_p, ref_n and ref_pd drivers were raised from four to twelve
fins, their nand and nor gates and the gate clock inverters in proportion, and the gate_ck
dummy to 20 and 14 fins. On the line alone at tt the nominal interval error fell from 4.5 to
3.7 ps rms, and the clocks bench met its rows at tt and ss (skew -0.12 and -0.08 ps). At ff
the clocks bench failed: "Timestep too small" at 1.125 ns on the bench's pin driver
(xpin_p.n_m0_d). Halving the drivers instead raised the line's nominal error to 5.4 ps.

## 2 Cause

The larger gate clock inverters load the three-fin input inverters, so the edges inside the
block sharpen and slow by turns, and at ff and -40 C the solver stalled on the pin node. The
gain on the line was small because most of the first stage's error comes from the stage
itself (doc/notes/vcdl_stage-drain-fins.md).

## 3 Fix

The scaled drivers were not kept. Every device on the reference edges is written as one-fin
instances with its first-design fins, which leaves the block's nominal figures unchanged (the
clocks bench at ff gave skew 0.01 ps and 16.42, 16.42 and 16.08 ps delays, as before).
