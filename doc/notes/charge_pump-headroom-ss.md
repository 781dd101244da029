# Charge pump: up current lost at the top of the window at ss

## 1 Observation

At ss (0.665 V, 125 C) the first bench gave 179.4 uA up against 183.8 uA dn at vmid and 171.8 uA against 184.7 uA at vhi, a match of 7.3 %. At tt the same circuit matched within 0.5 %.

## 2 Cause

At ss only 0.19 V remains between vhi and vdd. The 32-fin PMOS switch dropped 84 mV at 200 uA, so the PMOS sources ran in triode. The servo then had to pull vbp down to 0.31 V, where its NMOS input left saturation and the amplifier's gain collapsed. The replica node settled 7.6 mV below vctrl, and in triode that error is a large current error.

## 3 Fix

The PMOS switches were widened to 48 fins (12 in the replica) and the sources to 36 fins an instance, which keeps the sources nearer saturation. The servo amplifier's inputs and loads were lengthened to l=80n for gain. A DC sweep at ss then matched within 0.61 % from 0.35 V to 0.525 V, and within 0.37 % from 0.35 V to 0.55 V at tt. The larger switches moved the net switching charge, so the steering trim was repeated.
