# phase_monitor: samplers on inverted taps sample 12 ps early

## 1 What was seen

With the samplers on taps one, three and five of the p4 chain, the early threshold moved from +4.5 ps to -12.5 ps at the typical corner, although the centre tap was only one inverter later than before. inwin was high for every offset below -1 ps that the sweep covered.

## 2 Cause

An odd tap falls when p4 rises. A TSPC flip-flop keeps following a rising input for a few picoseconds after its clock edge, but a falling input must raise the first-stage node before the clock edge, because the clocked pmos cuts that node off. The sample point for a falling input therefore lies well ahead of the clock edge, and the two kinds of tap cannot be mixed or swapped with a plain shift of one inverter.

## 3 Fix

The samplers take the even taps two, four and six, so every sampled edge rises. The sample clock was slowed to match the centre tap by an nfin 1 first stage and an nfin 2 second stage at l=26n, which put the early threshold between -1 and 0 ps and the window at -10 to +10 ps.
