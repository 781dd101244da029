# vcdl_stage: band overlap and the 2 GHz lock point at ss

## 1 Observation

With the rebuilt stage, the least band overlap at ss_0p665v_125c (bands 0 and 1) moved with
the fixed output capacitor C0 and the floor current, as given in the next table (tune bench,
wire_scale 1, schematic).

| C0 (fF) | Floor instances | Trims | overlap_pct | 2 GHz lock (band, vctrl) |
|---:|---:|---|---:|---|
| 1.0 | 8 | 10 at 60 nm | 10.65 | 1, 0.323 V |
| 2.0 | 8 | 12 at 60 nm | 14.51 | 1, 0.336 V |
| 2.0 | 8 | 10 at 40 nm | 9.76 | 1, 0.332 V |
| 2.5 | 8 | 12 at 60 nm | 19.31 | 1, 0.346 V |
| 2.5 | 9 | 12 at 60 nm | 10.49 | 1, 0.339 V |

## 2 Cause

The fixed currents (floor and trims) flatten the gain at the low end of the window, which
shortens every band's span, and band 0 takes the largest relative step because it has no band
capacitor. A smaller C0 centres the ss lock point but makes that step larger than band 1's
span. At -40 C the long starvers are steeper at the top of the window, so kv_spread at ff
rose to 1.388 (1.405 with every wire load doubled) against 1.09 in the first design.

## 3 Fix

C0 is 2.5 fF with eight floor instances, which gives 19 % overlap at ss (22 % with every wire
load doubled). The tune bench's 2 GHz lock point at ss then lies 33 mV above vmid in band 1,
14 mV inside vhi, and with every wire load doubled 35 mV below vmid in band 0. On the line
deck, with ckin_buf and the reference buffer, band 1 locks at 0.331 V, 18 mV above vmid. This stays open. A band step
smaller than the band span at ss, for example a first band capacitor smaller than the binary
weight, would centre it without losing overlap.

The rebuilt line of this note was in the IP from revision dd4c1de and was taken out at revision b13bbce (doc/notes/vcdl_stage-loop-bandwidth.md, section 5). The figures above came from a tune deck with two stage-4 dummies a side. With one, as in the IP (revision 15772ce on), the least overlap at ss is 15.4 % (19.2 % with every wire load doubled) and the 2 GHz point nearest vmid at ss is band 1 at 0.336 V.
