# equaliser: size and update gain

## 1 What was seen

The first cut of the equaliser had 457 transistors (four dvvc of 56, four averagers of 39 and an eq_clockgen of 77), more than half of the closed-loop deck. The CPU time of a transient grows with the device count, so the equaliser set most of the cost of the closed-loop run. Its differential update was 0.64 mV per ps of interval error, which gives a loop gain of 0.12 an update at the line's trim sensitivity of 0.185 ps/mV, and the mean trim rested about 15 mV below vdd/2.

## 2 Cause

Most of the devices sat in logic that was repeated for every interval. Each interval had its own nine-transistor flop and an inverter to retime its enable, each transconductor had ten devices with its own gate switch, and eq_clockgen built its non-overlap from a four-inverter delay, an enable flop and wide gates. The gain had been set for a trim sensitivity of 0.25 ps/mV, the nominal of an earlier estimate.

## 3 Fix

The circuit keeps the technique: one summed source steered to the eight intervals by four-instance pmos pairs, a mean formed by charge sharing of copy capacitors, a zero-sum update, a common-mode pull of the mean trim to vdd/2 through the mean bus, and preset to vdd/2. The changes are listed in the next table.

| Block | Change | Devices |
|---|---|---|
| dvvc | the enable flop and inverter of each interval are replaced by a transmission-gate latch clocked by the interval's two complementary start phases | 56 to 35 |
| dvvc | one long window switch and one source device replace the series pairs | |
| averager | five-transistor transconductors, tails gated through their shared bias diode | 39 to 25 |
| averager | nmos preset switches, common-mode pair with a half-tail sink | |
| eq_clockgen | two state bits in Gray code (one flop, one latch) decoded by two NOR gates, one retiming flop | 77 to 42 |

The equaliser now has 282 transistors. The gain was raised by a stronger tail (10 uA) and set with the trim capacitor. The common-mode offset and a droop found on the way are described in the averager notes.

## 4 Results

The figures below come from `signoff sim signoff/rxdll.toml eqcheck --corner tt_0p70v_25c`.

The results are given in the next table. The check runs open loop at 2 GHz with one interval 5 ps long and the next 5 ps short.

| Quantity | First cut | Now |
|---|---|---|
| transistors, whole equaliser | 457 | 282 |
| update gain, common movement removed | 0.64 mV/ps | 1.46 mV/ps |
| loop gain per update at 0.185 ps/mV | 0.12 | 0.27 |
| cycles to 5 % at 0.185 ps/mV | 192 | 80 |
| cycles to 5 % at 0.14 ps/mV | not run | 112 |
| common-mode rest point | -15 mV | +1.6 mV |
| largest trim step near rest | not run | 1.41 mV |
| CPU time of the check | 1200 s | 189 s |

The check now runs 26.4 ns with a 4 ps step limit. The update gain scales with the reference period, because phi2 lasts two periods.

The equaliser is still above the 240 devices that were hoped for. The 64 steering devices are fixed by the four-instance rule, and every interval keeps a latch, a window switch, a dump, a reset, a track and a share device. A further cut would need the copy capacitors or the common-mode pair to go, and both carry the technique.
