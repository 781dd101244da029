# phase_monitor: sample point late by 3 ps

## 1 What was seen

A sweep of the P4 offset in 1 ps steps showed early still high with P4 rising 2.9 ps after ref, and the lock window running from -6.5 ps to +14.6 ps, so the whole window sat about 3.4 ps late. The sample clock reached the samplers 2 ps before the centre tap of the P4 chain, which should have made the samples early rather than late.

## 2 Cause

A true single-phase flip-flop keeps following a rising D for a few picoseconds after its clock edge, because its first-stage node can still fall and stop the discharge of the second stage. Its sample point therefore lies after the clock edge.

## 3 Fix

The sample clock chain was resized (nfin 2, 4, 8 and 12 instead of 1, 2, 3 and 6), which moved the early threshold to between -1 ps and 0 ps at the typical corner. The larger first stage made the ref input heavier than the P4 input, so a dummy inverter was added on p4 to keep the monitor from adding skew between the two.

The monitor was later reduced to four samplers on a two-stage sample clock (see clocks-size.md), which set the early threshold again by sizing the second clock stage.
