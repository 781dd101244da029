# vcdl_stage: internal fins and the first stage's delay

## 1 Observation

The first rebuild for the mismatch budget kept the first design's currents and wrote every
device as many long one-fin instances (64 starvers at 400 nm, 32 trims, 16 floor devices and
64 pmos starvers a side). On the tune bench at tt the stage delay fell to 18 to 83 ps and the
gain in band 0 to 1.3 /V. A second cut with half those counts at 200 nm restored the range, but on the line alone at the 2 GHz lock point the nominal
intervals read -11.6, +6.1, -0.2, +4.6, -9.8, +6.5, -0.4 and +4.8 ps (4.2 ps rms against
1.3 ps in the first design). The same cut with the first design's starver, floor, trim and
replica devices read about 1.5 ps rms.

## 2 Cause

About 60 fins sat on dn and 40 on up. When a switch opens, the output shares its charge with
that node before the starved current takes over, so part of the delay does not follow the
current, and how much depends on how fast the switch opens. Stage 1 is driven by ckin_buf's
fast edges and the other stages by slow starved edges, so stage 1 ran about 10 ps faster on
both edge families.

## 3 Fix

The stage carries three times the current and load of the first design (band capacitors of
4.2, 8.4 and 16.8 fF), with 48 starvers at 120 nm and 200 nm, so the internal fins are small
against the output and the mismatch groups keep their instance counts. The nominal interval
error at tt fell to 4.5 ps rms, with the first interval (P0 to P1) short by 8.5 ps and the
fifth by 6.8 ps. That is still above the first design's 1.3 ps and stays open. It is a
systematic error that stage 1's trims absorb, at the cost of part of their reach.

The rebuilt line of this note was in the IP from revision dd4c1de and was taken out at revision b13bbce (doc/notes/vcdl_stage-loop-bandwidth.md, section 5). With the loop bench's tt preset in band 3 the line deck's nominal error at the lock point is 3.79, 3.81 and 4.14 ps rms at tt, ss and ff (doc/mismatch_budget.md), and the open error shows in loop_spacing and in the vctrl drift after the equaliser's release (doc/notes/vcdl_stage-loop-bandwidth.md).
