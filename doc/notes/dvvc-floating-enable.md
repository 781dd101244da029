# dvvc: floating enable on the window switch

The per-interval enable flop is a true single-phase clock flop, and its output floats while its clock is low. That half-period is exactly when the interval conducts, so the pmos window switch had a floating gate that followed the head node through its gate capacitance. The gate rose by about 50 mV during each pulse, and charge stayed on the head node instead of reaching the capacitor.

An inverter now buffers the flop output, and the window switch is an nmos device driven by that static level. The head node then follows the capacitor within a few millivolts during each pulse.
