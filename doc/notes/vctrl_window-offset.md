# Window comparator: offset of the first cut

## 1 Observation

The first comparators had four input instances and two load instances a side (l=40n). From the operating point at tt, the input-referred offset was estimated at 18.9 mV sigma, with 20 mV sigma on each instance. The systematic trip points were 1.3 mV inside vlo and 2.2 mV inside vhi, and 2.6 mV and 5.3 mV at ss.

## 2 Cause

At 1.5 uA an instance the PMOS loads ran in weak inversion with about the same transconductance as the inputs, so their threshold offsets counted almost in full. The load mirror also ran at a different drain voltage on its two sides.

## 3 Fix

Each comparator now has eight input instances and four load instances a side, and the loads are l=160n. The estimate is 11.9 mV sigma at tt, 11.7 mV at ss and 12.0 mV at ff. The systematic trip points are within 1 mV of vlo and vhi at every corner.
