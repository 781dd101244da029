# Charge pump: servo lost with the bias block disabled

## 1 Observation

When the pump bench first drove the bias block's en from the same signal as the pump's en, the transient stalled at the first detector edge, and vbp was found at 0.666 V with the PMOS sources off.

## 2 Cause

With the bias block's en low, icp is cut, so the pump's reference mirror, its sinks, its servo tail and its dump buffer carry no current. The servo output then rises to vdd. The first pulses after en rises then see little or no source current.

## 3 Fix

The bias block's en is a power-down, not the loop preset. The bench ties it to vdd, and the pump's own en alone parks the pump. The logic must raise the bias block's en well before it releases the loop. The time the servo needs to recover from a disabled bias was not measured.
