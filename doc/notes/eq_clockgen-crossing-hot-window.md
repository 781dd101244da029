# eq_clockgen: phi1 one period short at 125 C

## 1 Observation

The equaliser check at the two 125 C crossings (`make crossings`, bench eqcheck, schematic) gave a phi1 window of 1.02 reference periods, where the block is built for two (2.015 at tt). The crossings at -40 C gave 2.02 and 2.01. Two rows were missed where the window was short. The figures are given in the next table.

| Corner | phi1 (periods) | trim_long_mv | trim_short_mv | update_mv_per_ps | dvvc_gain_mv_per_ps |
|---|---|---|---|---|---|
| ss_0p665v_m40c | 2.018 | 7.03 | -2.36 | 1.07 | 2.24 |
| ff_0p665v_125c | 1.021 | -0.07 (missed) | -4.68 | 0.59 | 2.15 |
| ss_0p665v_125c_rc085 | 1.023 | 1.50 | -0.20 (missed) | 0.21 | 1.35 |
| ff_0p735v_m40c_rc115 | 2.011 | 11.73 | -8.50 | 2.49 | 3.38 |

The rows ask for at least +1 mV an update on the trim that ends the long interval and at most -1 mV on the one that ends the short interval.

## 2 Reading

A 5 ns copy of the eq_skew deck with the block's inner nodes saved was run at ff_0p665v_125c and at ss_0p665v_m40c, with the run's own header and cells. The latch node ub is left floating high while clk_div is high, which is the whole raw window. At ff and 125 C it drooped from 0.665 V to 0.49 V within 0.3 ns of the clk_div rising edge, to 0.31 V by 0.8 ns, and to 0.26 V at the p0 edge that should keep the window open (4.02 ns). u, which follows ub through the long-channel inverter, had risen to 0.62 V by then, and the window flop's first node w2 (the NAND of t and ub) had risen above 0.58 V. The flop therefore took the window as closed one p0 edge early, and phi1 fell at 4.05 ns instead of 4.55 ns. At ss and -40 C ub fell only to 0.55 V over the same half period, and phi1 spanned both periods.

The same 5 ns deck was run once more with the passives of the locked slow corner ss_0p665v_125c (spread 1.15). ub fell to 0.21 V by 4.0 ns and the window was again cut to one period. The pending row eq_short_interval at that corner (+0.22 mV an update) was therefore taken with half the intended window.

## 3 Likely cause

The u latch is dynamic on ub through the clk_div high half. At 125 C the off NMOS pull-down (Nub_n, gate u2 near 0.15 V to 0.2 V) leaks enough to discharge ub within the half period, which is the hazard found on this latch in the first loop. With a one-period window each interval capacitor integrates half the charge, so the differential update falls by about half, which weakens the update at ss where it was already small and, at ff, lets the common-mode drift of the trims (see averager-crossing-common-mode.md) cancel the long-interval move. ub needs a keeper or a clocked static pull-up while clk_div is high. The block was not changed here, and the sign-off figures at ss_0p665v_125c should be read with this in mind.

## 4 Fix

A weak keeper (pmos, gate u, 1 fin, l=60n) now holds ub high through the clk_div high half, and the pull-down Nub_n still overrides it when u2 rises. At revision 77ab833 eqcheck at the locked corners gave a phi1 window of 2.015 periods at tt, 2.023 at ss and 2.011 at ff. At ss the update grew from 0.118 mV an update per ps (sign-off run of 8c57b3d) to 0.285, and eq_long_interval and eq_short_interval were met there (+1.51 and -1.08 mV) with the bench's ideal phases; with the IP's phase buffers and loads (revision 8234fc7) they were +1.15 and -0.85 mV (equaliser-slow-corner.md). Own rows eq_window_short (at least 1.95 periods) and eq_window_long (at most 2.05) now hold the window at every corner. The crossings were rerun with eqcheck at this revision (doc/crossings.md).
