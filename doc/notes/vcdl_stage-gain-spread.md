# vcdl_stage: stage gain spread over the control window

## 1 Observation

A DC sweep of one starver bank (eight fins, l = 40 nm, 1 kohm degeneration) gave gm/I of
8.8 /V at vctrl = 0.40 V and 5.1 /V at 0.50 V. The loop bandwidth follows the stage gain K,
and this 1.7:1 over a single 100 mV window is more than the 1.45:1 allowed for window, bands
and corners together.

## 2 Cause

The starver moves from moderate to strong inversion across the window, so its gm/I drops by
nearly 2:1. Degeneration lowers gm/I without making it flatter.

## 3 Fix

A current that does not follow vctrl was placed in parallel with each starver bank: a long
floor device with its gate at vdd and the trim bank at vdd/2. At the low end of the window
this current dominates and pulls K down, which flattens the gain, and the window was moved
down to vmid = 0.47 vdd. The first floor device (two fins, l = 200 nm, beside a six-fin trim
device) held K between 2.9 and 3.7 /V at tt, ss and ff, below the 4 /V aimed for, and left
7.6 % overlap between bands 0 and 1 at ss. Lengthening the floor device to 400 nm, and
cutting the band capacitors by about 15 % to keep the speed, raised K to 3.4 to 4.6 /V and
the least overlap at ss to 29 %, because each band then spans more. The floor device went
back to 200 nm when the trim bank shrank to four fins (see the trim offset note), which
keeps the fixed share near 60 % of the current at vmid. K is now 3.5 to 4.5 /V over tt, ss
and ff with either wire load, a spread of 1.30:1.
