# div4: operating point does not converge

## 1 What was seen

The first clocks bench stopped before its first time point. ngspice reported that dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point ended with "timestep too small". The same failure was seen with div4 alone, with ckin_buf alone and with a plain transistor inverter in place of the kit inverter on the clock pins, so the kit cell was not the cause.

## 2 Cause

Both blocks contain static latches, which are bistable loops, and a divider ring whose state is undefined with the clock at rest. The BSIM-CMG models do not find a DC solution for these loops by stepping.

## 3 Fix

The bench starts the transient with `uic`, so every node starts at 0 V and the latches settle within the first clock cycles. The divider and the gating latches need no reset for this, because the Johnson counter has no lock-up state and the latches are rewritten every cycle. Every measurement window of the bench starts after the first ckp period. A deck that instantiates these blocks must also start with `uic` or with `.ic` on the latch nodes.
