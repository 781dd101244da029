# eq_clockgen: no DC operating point

The flops are true single-phase clock flops with dynamic nodes that have no DC path when clk_div is static. ngspice could not find an operating point for a deck containing eq_clockgen (gmin and source stepping both failed, with the trouble reported at the first inverter). Every deck that contains the block must start its transient with `uic`. The equaliser check does this, holds the trims at mid-range through preset, and lets the phases come up from zero. The first two clk_div periods then settle the dynamic nodes before the first window.
