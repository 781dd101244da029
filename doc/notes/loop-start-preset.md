# Closed loop: start from a consistent preset

## 1 What was seen

The loop run starts from zero with uic, because the latches in ckin_buf and div4 have no DC solution. Only vctrl and the eight trims had initial conditions. Two things moved the trims off their preset before the loop was enabled:

- The averager's mid-range node (half) had no initial condition. The preset switches shared the trims with it while it charged from 0 V through 50 kohm, so the trims were released about 22 mV low and drifted back with a time constant of about 22 reference cycles.
- The equaliser's clock generator started from all-zero nodes, a state that it never reaches in operation. It fired one update about 2.5 ns after the start, before its enable, which moved trim_r1 by about +60 mV and the other trims by about -10 mV (short loop runs at tt, schematic). The preset switch, an NMOS at mid-rail, returned them with a time constant near 10 ns, so the trims still drifted during the whole decay that the bandwidth is read from.

## 2 Fix

Every node that a preset switch shares charge with now has its own initial condition at the preset level: the eight trims and the four half nodes (xavg1 to xavg4) at vdd/2. The clock generator starts parked, with t and u low (tb and ub high), phi1 and phi2 low and phi3 high. The equaliser stays in its preset until 40 cycles after the loop's release, so the decay is the main loop's own.

A short run at tt then held all four recorded trims within 0.5 mV of vdd/2 up to the release. spicerun now fails a run whose log reports an initial condition on a node that does not exist, so a renamed node cannot silently undo the preset.

The node names follow the current averager and eq_clockgen (half, t, tb, u, ub, winb). When those blocks change, the loop deck's initial conditions must follow them.
