# Charge pump: leakage into vctrl with en low

## 1 Observation

With en low, the bias block on and vctrl on a source, the pump put 1.0 nA into vctrl at vmid and 3.1 nA at vhi at ss (0.665 V, 125 C). At tt it was 19 pA at vmid, and at ff 32 pA. The preset switch leaks 0.22 nA at 125 C with tt models, so the pump dominates the droop of the 2 pF capacitor (about 0.5 mV/us at vmid at ss).

## 2 Cause

The off up switch (Np_swu, 48 fins, l=20n) sees the dump switch's drop across it, 56 mV at vhi, while its gate is only 0.13 V above its source. Its subthreshold current at 125 C carries the leakage. With the bias block also off the figure fell only to 0.44 nA at vmid, because the PMOS sources are not cut.

## 3 Fix

None is made yet. Two remedies remain open: a longer up switch (l=40n), which costs headroom at ss and needs the steering trim repeated, or cutting vbp to vdd in standby. The servo would then have to slew vbp back by about 0.3 V at 20 mV/ns, an estimate from its 10 uA into 0.5 pF that was not simulated.
