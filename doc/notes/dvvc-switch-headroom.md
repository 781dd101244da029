# dvvc: switch headroom in the first cut

The first cut precharged each interval capacitor to vdd and discharged it through nmos window and steering switches into an nmos copy of ieq. With the capacitor between 0.45 V and vdd, the nmos window switch had almost no gate overdrive, so the sink drew its charge from the parasitic head and middle nodes of the steering stack instead of from the capacitor. Intervals of equal length read up to 45 mV apart (about 10 ps).

The polarity was reversed. A pmos copy of ieq now charges each capacitor up from vss through pmos steering devices gated low, and the window switch is an nmos device whose source sits near vss. Each capacitor then rises to about 0.16 V in a window, and the switches keep at least 0.5 V of gate drive.
