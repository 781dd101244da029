# vcdl_stage: trim run lost its edge with every stage trimmed

## 1 Observation

The first tune bench moved trim_r on all four stages together. At tt with every wire load
doubled, the P4 rising edge of the period with trim_r at 0.2 vdd never arrived, and the run
failed.

## 2 Cause

Every stage slowed the same edge family, so the high pulse entering the line, half a period
wide, lost most of its width on the way through. The equaliser never moves every trim of one
family together in this way.

## 3 Fix

Only the first stage takes the swept trim, and its shift is read on the whole line. The
other stages stay at vdd/2.
