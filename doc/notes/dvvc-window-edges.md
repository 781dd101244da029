# dvvc: charge lost at the window edges

The second cut gated the common source with phi1 and parked the shared bus between windows. The interval that was active when phi1 opened or closed read 7 to 15 mV away from its neighbours, and the error moved with the phase of clk_div. Two causes were found. The phi1 window was 8 ps shorter than a clk_div period, because the state flop's output rises one gate later than it falls. The bus and the steering nodes also held charge between windows and released it into whichever capacitor was connected first or last.

The source now runs without a break, and each interval's enable is sampled on the rising edge of its own start phase, when that interval carries no current. Current for a disabled interval goes to a dump device, so the bus never floats. eq_clockgen retimes its raw window on one phase of the line (wclk), so every enable flop sees the same whole-period window. After the change, moving clk_div by 250 ps left every interval charge unchanged within 0.1 mV.
