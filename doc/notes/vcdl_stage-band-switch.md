# vcdl_stage: first edge after a band change

## 1 Observation

In the tune bench at ss, the gain at the low edge of the window read 1.1 to 2.3 /V in
several bands while the high edge read 3.0 /V. Only the first vctrl point of each band was
off the smooth curve, by up to 5 ps.

## 2 Cause

The bench changes the band code at the start of a clock period. A band switch that closes
pulls its floating capacitor node to vss, which kicks both outputs through the capacitor
just as the measured edge enters the line.

## 3 Fix

The bench runs one unmeasured period after every band change. In the loop the band changes
only during band search, before lock, so the stage itself was not changed.
