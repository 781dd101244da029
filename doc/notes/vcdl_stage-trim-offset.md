# vcdl_stage: trim device offset

## 1 Observation

The first trim device was a single six-fin transistor per edge family. It reached +35 and
-26 ps at ss on one stage, with a slope of 0.26 ps/mV at mid-range. An offset on that device
acts exactly as a trim voltage error, so a 20 mV offset was worth about 5 ps, twice the
untrimmed spacing error that the starver banks give.

## 2 Cause

Only repeated instances reduce a threshold offset, and the trim device had one.

## 3 Fix

The trim bank is now four one-fin instances, with two in each pull-up replica, which halves
the offset. The slope at mid-range fell to 0.14 to 0.24 ps/mV over tt, ss and ff. The range
on one stage fell to +18 and -24 ps at tt and +18 and -22 ps at ss, short of the 25 ps aimed
for, and this stays open in the first cut. The stage grew from 46 to 54 transistors.
