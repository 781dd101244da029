# Line mismatch budget: reference samplers in no group

## 1 Observation

With the rebuilt line on revision 6368ef7, `python3 benches/mismatch_budget.py --groups all` stopped at every corner with "n.xdll.xline.xsr.ntail falls in no group", before any line run.

## 2 Cause

The lane group matched the reference samplers as xsr1 to xsr4. Since the reference's four samplers became one sampler_load written m=4 (instance xsr), no pattern matched its devices, and the script fails on a device outside every group by design.

## 3 Fix

The lane group matches xsr with or without a number (benches/mismatch_budget.py, revision 15772ce), and the unit test of the groups holds a device of the single xsr.
