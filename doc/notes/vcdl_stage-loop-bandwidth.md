# vcdl_stage: main loop bandwidth with the rebuilt line

## 1 Observation

The loop bench with the rebuilt line (`signoff sim signoff/rxdll.toml loop --corner CORNER`,
schematic, revision 073b83c at tt and 8985e6a at ss and ff, whose devices are the same) locked
at every corner with a static phase error of 0.48 to 0.57 ps and 0.53 to 1.23 ps of
deterministic jitter, but missed rows that the first line met, as given in the next table
against the sign-off run of revision 607036a.

| Figure | Limit | tt 607036a | tt rebuilt | ss 607036a | ss rebuilt | ff 607036a | ff rebuilt |
|---|---|---:|---:|---:|---:|---:|---:|
| bandwidth (MHz) | 20 to 50 | 36.56 | 19.16 | 24.11 | 21.08 | 46.59 | 40.96 |
| model_agreement (%) | at most 20 | 2.52 | 53.93 | 4.81 | 18.02 | 4.74 | 18.56 |
| loop_spacing (ps) | at most 1 | 2.15 | 3.81 | 3.31 | 8.71 | 1.84 | 1.04 |
| loop_vctrl_drift (mV) | -1 to 1 | 0.13 | 0.97 | 0.19 | 0.30 | -0.06 | 0.93 |
| power (mW) | at most 35 | | 1.64 | | 1.30 | | 2.61 |

bandwidth and model_agreement are missed at tt, and loop_spacing, already missed at every
corner, is worse at tt and ss.

## 2 Cause

The 2 GHz lock point at tt moved from band 3 at 0.345 V to band 2 at 0.317 V, where the stage
gain is lower, and the line adds 0.11 pF to vctrl. The slope of the detector error near lock
fell from 1.32 to 1.07 ps/mV (line deck), which lowers the loop gain by about a quarter. vctrl
approaches lock by about 0.925 a cycle (25 MHz), and the model on the same line gives 29.5 MHz.
The bench's figure is the median ratio of successive steps above 0.3 ps, and with the slower
decay it takes in more of the tail, where the steps are small beside the jitter, so it reads
0.942 a cycle. loop_spacing follows the nominal interval error of 4.2 to 4.5 ps
(doc/notes/vcdl_stage-drain-fins.md), which the equaliser only partly removes in the window,
least at ss, where its gain is lowest: at tt trim_r1 moved 47 mV within 30 ns of the
equaliser's release.

## 3 Fix needed

A higher gain at the lock point restores the loop gain. With six floor instances instead of
eight (tune bench at tt, wire_scale 1, run outside signoff on revision 8985e6a with that one
change), K rose to 4.36 to 5.13 /V, the 2 GHz lock point to band 2 at 0.339 V and kv_spread
was 1.18. At ff it gave K of 4.52 to 5.65 /V and kv_spread 1.25, with the 2 GHz lock in band 5
at 0.352 V. The line's untrimmed interval error with every device mismatched (seeds 1 to 3,
re-locked as in RXDLL line mismatch budget) was 2.77 ps at tt and 3.07 ps at ff, against 2.64
and 2.72 ps with eight. The offset of a device on vctrl acts as K times its offset, so the
higher gain takes ff past the limit of 3 ps, and more vctrl instances would have to come
with it, at a gate load on vctrl that grows as the square of their count. The change was not
made.
