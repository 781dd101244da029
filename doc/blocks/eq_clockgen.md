# eq_clockgen: equaliser phases

## 1 Design

The equaliser runs a cycle of two clk_div periods, eight reference periods. Two state bits mark the four half periods of the cycle in Gray code. t is a single-phase flop clocked on the rising edge of clk_div, and it toggles while en is high. u is a single-phase latch that follows t while clk_div is low, so u is t delayed by half a clk_div period. A weak keeper holds its node ub high through the clk_div high half; without it ub drooped at 125 C and cut phi1 to one reference period at ss (doc/notes/eq_clockgen-crossing-hot-window.md). The states are given in the next table.

| Half period | t | u | Output |
|---|---|---|---|
| first high half | 1 | 0 | raw window |
| first low half | 1 | 1 | none, the last pulses finish |
| second high half | 0 | 1 | phi2 |
| second low half | 0 | 0 | phi3 |

The raw window (t high, u low) starts and ends on a state change, so it lasts exactly one clk_div high half apart from the difference of the two clock-to-output delays. It is retimed by a single-phase flop on the rising edge of wclk, one phase of the line, so that phi1 spans whole reference periods and its edges lie in one T/8 slot of the dvvc enable latches. phi2 is a NOR of t and the complement of u. phi3 is a NOR of t and u, where u is taken through a long-channel inverter and phi3 has a weak pull-up, so phi3 rises only after phi2 has fallen.

When en is low the flop parks t at 0 at the next rising edge of clk_div. phi1 and phi2 then stay low and phi3 stays high, so the trims are held and the interval capacitors are kept empty. A window that has started always completes. en should change away from the rising edge of clk_div, because it feeds the state flop directly.

## 2 Ports

The port order is given in the next table. It is unchanged from the first cut.

| Port | Direction | Description |
|---|---|---|
| clk_div | in | f_ref/4 from div4 |
| wclk | in | one phase of the line (p0 in the top level) |
| en | in | high runs the equaliser |
| phi1 | out | integration window, whole reference periods |
| phi2 | out | share, compare and update |
| phi3 | out | reset of the interval capacitors, high while idle |
| vdd, vss | supply | |

## 3 Timing

The figures below were read from the check at tt_0p70v_25c at 2 GHz (eqcheck in the sign-off run of revision 607036a, with the phases driven by the IP's phase buffers into the IP's loads). phi1 lasted 2.018 periods at ss and 2.008 at ff, and its edges came 32.8 to 41.9 ps after p0 at ss and 18.2 to 22.4 ps at ff (rows eq_window_short, eq_window_long, eq_phi1_lag_short and eq_phi1_lag_long).

| Quantity | Value |
|---|---|
| phi1 edges after p0 rising | 24 ps and 30 ps |
| phi1 length | 2.012 reference periods |
| phi2 falling to phi3 rising, at vdd/2 | 10.5 ps |

The two phi1 edges leave the retiming flop with different delays, so phi1 is 6 ps longer than two reference periods. The dvvc latches sample it at fixed phases, so this does not reach the interval charges. The phi1 edges must fall between two dvvc latch closures, which are T/8 apart. A slower corner moves both edges later by the flop delay, and at 2.4 GHz the slot is 52 ps long. At ss the latest edge is only 0.13 ps inside the 42 ps of row eq_phi1_lag_long.

The block has 43 transistors. Its flop is dynamic and its latch holds only its high state statically, so a deck that contains it must start with `uic`. The first clk_div period after start-up can give a short phi2, so preset must be high until the first window has completed.
