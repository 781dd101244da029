# dvvc: leakage from the parked head node

When an interval is disabled, its head node is parked near the pmos threshold by the dump device, slightly above the held capacitor voltage. The single window switch leaked from the head into the capacitor until phi2. The interval whose enable closes first leaked longest and read 3 mV (about 1.3 ps) high. Moving wclk to another phase moved the error to the interval sampled first after it.

The window switch is now two nmos devices in series. The same run shows every interval within 0.7 mV of the mean, except the one that starts on the wclk phase, which is discussed in the block note.

The series pair was later replaced by one switch of l = 40 nm to save devices. In the check that followed, the intervals that do not start on p0 stayed within 0.3 ps of each other.
