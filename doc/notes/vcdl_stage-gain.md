# vcdl_stage: control gain far below the starver's gm/I

## 1 Observation

The first stage had a two-fin switching pair, no fixed output capacitor and four one-fin
starvers with source degeneration. On a four-stage line with its phase buffers at 2 GHz, the
stage gain K = -d ln(delay) / d vctrl was 2.5 /V in band 0 and 2.6 /V in band 7 between
0.40 and 0.50 V. Changing the degeneration from 2 kohm to 0.5 kohm moved K only from 2.5 to
2.3 /V, although a DC sweep of a degenerated bank with the same I R drop gave gm/I of 5 to
9 /V over that range.

## 2 Cause

The starved current set well under half of each edge. The weak switching pair added its own
series resistance, and the small output node shared its charge with the starved source node
at the start of every edge. That part of the delay does not follow vctrl.

## 3 Fix

The switching pair was raised to six fins and a fixed capacitor was placed on each output, so
the starved current now discharges most of the swing. With eight-fin starver banks and
1 kohm of degeneration, K rose to 3.9 /V in band 0. Degeneration was dropped later, when a
floor current took over the shaping of the gain.
