# Loop filter: preset too slow with a 20 uA divider

## 1 Observation

The first divider drew 20 uA (35 kohm in total). With preset asserted, vctrl took 82 ns to come from 0 V to within 1 % of vmid at tt, and 122 ns to within 0.1 %.

## 2 Cause

The preset switch is in series with the divider's own source resistance at vmid, 8 kohm for that divider, against 0.9 kohm for the switch. The time constant with 2 pF was about 18 ns whatever the switch size.

## 3 Fix

The divider was scaled to 8.75 kohm in total (80 uA, 56 uW at 0.7 V), which gives 2 kohm at vmid, and the PMOS of the switch was widened to 32 fins. vctrl now reaches 1 % of vmid from 0 V in 24 ns at tt and 34 ns at ss (125 C, passives 15 % high), and 0.1 % in 35 ns at tt. A lower divider current can be restored by scaling the four resistors together, at the cost of settling time in proportion.
