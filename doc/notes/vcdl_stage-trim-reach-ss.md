# vcdl_stage: trim slope and reach after the rebuild

## 1 Observation

The trim slope at mid-range (tune bench, tt, wire_scale 1, schematic) followed the trim
devices closely in the rebuilt stage, as given in the next table.

| Trims a side | trim_ps_per_mv | trim_slow_ps | trim_fast_ps |
|---|---:|---:|---:|
| 16 at 60 nm | 0.334 | 25.8 | 31.2 |
| 12 at 100 nm | 0.101 | 6.7 | 16.7 |
| 10 at 60 nm | 0.194 | 12.9 | 24.9 |
| 12 at 60 nm | 0.201 | 14.0 | 24.7 |

With 12 at 60 nm the slope is 0.201 ps/mV at tt and 0.118 at ss, against 0.180 and 0.159 in
the first design, and the reach on the slow side at ss is 8.9 ps against 16.4.

## 2 Cause

The slope is the trim current's share of the stage current times its gm/I, and the stage
current grew threefold. The trim share was held down to keep the stage gain near 4 /V and the
trim nets' gate load near 2 fF beside the averager's 100 fF, so the equaliser's update gain
does not move. At ss the trims at vdd/2 sit deeper in weak inversion than the floor at vdd, so
their share falls further.

## 3 Fix

Twelve 60 nm instances a side keep the slope at tt within 12 % of the first design's, so the
equaliser's gain is kept there. At ss the slow-side reach covers four sigma of the untrimmed
interval error (4 x 2.08 ps), but not, in addition, stage 1's share of the static offset and of
the nominal error in doc/notes/vcdl_stage-drain-fins.md. That stays open.

The rebuilt line of this note was in the IP from revision dd4c1de and was taken out at revision b13bbce (doc/notes/vcdl_stage-loop-bandwidth.md, section 5). The tune deck there loads stage 4 with one buffer input a side, as the IP does, and gives 0.135 ps/mV and a slow-side reach of 10.2 ps at ss (0.217 ps/mV and 15.2 ps at tt).
