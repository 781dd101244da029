# rxdll_ctrl: model assertions during a harmonic lock

## 1 What was seen

In the harmonic case of the logic bench, the model's assertions reported a phase error over T/16 and a trim at the end of its range while locked was still high.

## 2 Cause

The harmonic detector needs harm for 8 clk_div cycles after a two-flop synchroniser, about 44 reference cycles, before locked falls. The first assertions allowed only 40 reference cycles for the phase error, and the trim rule fired as soon as a trim reached its limit, which the equaliser did within a few updates on the harmonic line's intervals.

## 3 Fix

Every assertion that watches the loop in lock now allows 64 reference cycles (16 logic cycles), which covers the longest detection of the logic, and the trim rule counts consecutive cycles at the limit like the others. A trim that stays at its limit, or a lock held for longer with a large error, still fails.
