# Equaliser: weak update at the slow corner

## 1 What was seen

In the sign-off run (`signoff run signoff/rxdll.toml`, bench eqcheck, schematic) the trim that ends a 5 ps short interval moved by +0.22 mV an update at ss_0p665v_125c, where it must fall by at least 1 mV. The trim that ends the long interval rose by only 1.18 mV. At tt_0p70v_25c the two moved by -5.17 and +7.56 mV, and at ff_0p735v_m40c by -13.65 and +18.41 mV.

## 2 Cause

The dvvc's gain was 1.06 mV/ps at ss, 2.85 at tt and 3.89 at ff. Half of that loss came from the window: the latch node ub in eq_clockgen drooped at 125 C and cut phi1 to one reference period at ss, where tt and ff integrate over two (eq_clockgen-crossing-hot-window.md). The common-mode path, whose gain changes less, then dominated the small differential update and left the sum of the eight moves at +4.7 mV.

## 3 Fix

Three reworks of the dvvc and averager met the row open loop but not in the closed loop (equaliser-closed-loop.md). The fix that holds is smaller: a keeper on ub keeps the window two periods long at 125 C, and the averager's outputs reach the trims only during phi2. At revision 77ab833 eqcheck gave a dvvc gain of 1.83 mV/ps at ss, and the trims moved by -1.08 and +1.51 mV an update there (-5.69 and +7.20 at tt, -13.81 and +19.83 at ff), so the row was met at every corner with the bench's ideal phases, by 8 % at ss. Section 4 gives the figures with the IP's phases.

## 4 The bench's phases

The review's DR-18 found that eqcheck fed the dvvc with ideal pulses through small bench buffers and an ideal clk_div, so its edges were faster than the IP's. From revision 8234fc7 each phase is driven by the IP's phase buffer into the IP's gate load and the loop bench's lane load, and clk_div by a two-inverter driver. With these edges eqcheck gave a dvvc gain of 1.82 mV/ps at ss and moves of +1.15 and -0.85 mV an update, so the row is missed at ss again (tt -5.58, ff -14.58 mV). This is a fourth recorded attempt after the three of the rework; the row stays on the pending list with this figure, because a larger update at ss raises the ff loop gain past 1 with the present spread (equaliser-gain-spread.md).

