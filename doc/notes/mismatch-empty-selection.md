# Mismatch: an offset selection that draws no device

## 1 What was seen

The mismatch benches draw each device's threshold offset from the seed and the device's path in the closed-loop deck's naming, and select a block by a pattern on that path. With an instance of a bench deck renamed, the rename prefix no longer matched, the pattern selected nothing, and offsets.table returned an empty table. offsets.apply then inserted no alter line, so the deck ran without mismatch. In the window bench this gives twenty identical comparator trips and a pair sigma of about 1e-17 mV, which passes window_pair_sigma (plan review, DR-50). The detector bench filtered its table by its blocks in the same way, so a renamed block would have dropped out without a message.

## 2 Cause

Neither the table nor the insertion checked what it drew against the deck. An empty or partial table is a valid dictionary, and ngspice runs a deck with no alter line.

## 3 Fix

offsets.table and offsets.expanded_mean_table raise offsets.SelectionError in the following cases:

- the deck holds no device,
- a rename prefix names no device of the deck,
- the selection draws no device,
- the selection leaves out a device of the group that the deck holds.

The group is given as the deck paths of the devices inside the group's cells (offsets.cell_devices), which are found by cell name and so still count when an instance is renamed. offsets.apply raises on an empty table and, when it is given the deck's devices, on a path that names none of them. The detector (pfd, charge_pump, bias), window (vctrl_window) and monitor (phase_monitor) runs pass their groups, and the line run passes its devices. The loop budget stops the whole run on a selection error instead of counting every seed as failed. The older call forms, offsets.table(seed, paths) and offsets.apply(deck, table), keep their meaning and gain the empty-table checks.

The cases of tests/test_offsets.py cover a renamed instance, a pattern that misses half of a group, an empty group and a table path that the deck lacks. No bench was rerun for this change.
