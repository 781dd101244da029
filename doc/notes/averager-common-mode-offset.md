# averager: common-mode rest point

In the first cut the mean trim settled about 15 mV below vdd/2 and all eight trims moved together by about -0.5 mV an update while it settled. The mid-range side of the common-mode pair drained into the mean bus, which sits near 0.18 V, so that device had almost no drain voltage and carried less than its share of the tail. The pair then settled with the trims low enough to balance it. The droop after each update added a further push of the same sign.

The mid-range side now drains to vdd. The trim side is mirrored into the mean bus as before, and an ieq copy of half the tail width sinks from the bus. With the droop also removed, the rest point moved to +1.6 mV.
