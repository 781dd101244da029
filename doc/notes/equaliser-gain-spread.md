# Equaliser: loop gain spread over corners

## 1 What was seen

The reworked equaliser's loop gain per update was 0.286 at tt, 0.114 at ss and 0.752 at ff, a spread of 6.6:1, so it settled in 72, 200 and 24 reference cycles against 60 allowed. The loop gain is the product of three factors: the dvvc's conversion of interval error into voltage, the averager's trim move per mV of input per update, and the stage's trim slope. The sign-off figures of that circuit (`signoff sim signoff/rxdll.toml eqcheck` on the reworked blocks of the first and second attempts, schematic) split as given in the next table. The dvvc gain is the mean bus level over T/8, because every interval charges from empty.

| Corner | dvvc (mV/ps) | averager (mV/mV an update) | trim slope (ps/mV) | loop gain |
|---|---:|---:|---:|---:|
| tt_0p70v_25c | 4.16 | 0.370 | 0.186 | 0.286 |
| ss_0p665v_125c | 3.14 | 0.200 | 0.181 | 0.114 |
| ff_0p735v_m40c | 4.88 | 0.658 | 0.234 | 0.752 |
| ff over ss | 1.55 | 3.29 | 1.29 | 6.6 |

## 2 Cause

The averager carries most of the spread. Its update is Gm times phi2's length over the trim capacitor, and a DC run of one pair at a fixed input level and tail current gave Gm of 40.6 uS at ss, 70.8 uS at tt and 104.8 uS at ff, while raising the tail current by 32 % at ss raised Gm by 2 %. With the trim capacitor 15 % high at ss and 15 % low at ff, that alone is 3.5:1. The dvvc's gain is the bus current over the interval capacitor, which spreads 1.35:1 with the capacitors, and the bus current also fell by about 13 % at ss. The trim slope spreads 1.29:1 and belongs to the delay stage.

## 3 What was tried

The third attempt, kept on branch eq3 and not in the IP, ended each update by charge balance. The same pair that drives the trim also drives its own q node back to the mean through a copy of a quarter of the output current, so the update stops when q has reached the mean. The trim then receives four times the charge that q gave up, and the update is a ratio of the held and trim capacitors (10 fF and 50 fF). Gm only sets how fast q settles (about 0.3 ns at ss in a phi2 of 0.94 ns). A single averager with q 20 mV off the mean moved its trim by 0.63 to 0.85 times that at the three corners.

A servo (eq_servo) set the bus current so that the shared mean sits at a fixed target, which removed the interval capacitors and the bus current from the dvvc's gain. The target rose about 5 % at ss and fell about 5 % at ff, which offset the trim slope.

Three things had to change on the way, each found in the check.

| Cut | Cause | Effect | Change |
|---|---|---|---|
| tails and mirrors switched by phi2 | the pmos mirror gates had to fall from vdd through 5 uA when phi2 rose, while the nmos sink was already on | every trim fell about 20 mV an update | every mirror conducts at all times, and phi2 steers the outputs between the trim and a dummy drain |
| mean bus left floating between updates | the pairs' tails follow q during the window and couple into the bus, and the common-mode source charged it towards vdd | the servo read the wrong level, and each share started tens of mV off the charges | the bus is precharged between updates |
| common-mode pull as a current into the bus during phi2 | the charge balance settles in about 0.3 ns, the pull ramps over the whole phi2 | each update dipped the trims by 6 to 9 mV before the pull returned them | the pull integrates on cm, the bus's precharge level, so it acts at the start of phi2 |

## 4 Result

At tt the check (`signoff sim signoff/rxdll.toml eqcheck --corner tt_0p70v_25c`, schematic) gave a dvvc gain of 3.93 mV/ps, a trim move of 0.554 per mV an update and a loop gain of 0.397, which settles in 48 cycles. It also missed eq_untouched (4.29 mV), eq_stage1_ratio (0.609) and eq_common_mode (-51.4 mV). The check was not run at ss and ff, so the spread over corners of this circuit is not measured. The single-averager runs of section 3 and the servo's target predict about 1.3:1.

The loop run at tt (`signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c`, schematic, 1377 transistors, 95 cycles, 2649 CPU s) fitted 40.3 MHz and held vctrl (drift -0.53 mV), but it did not lock. Each update dipped every trim by about 4 mV during phi2, which moved P4 by up to 5.8 ps for a cycle, and the mean trim walked about 12 mV over the first four updates, so dj_ps was 4.87 and spacing_ps 1.26. The loop run at ss (1965 CPU s) fitted 26.1 MHz and also did not lock, with dj_ps 4.96 and spacing_ps 2.88. At ff (2536 CPU s) the common-mode path went unstable, the mean trim swung by 25 to 40 mV an update, and dj_ps reached 42.0.

## 5 Not fixed

The differential part of that design met its rows at tt, but its common mode did not. The IP keeps the equaliser of the first loop, which holds the lock row at every corner. Two things were left open. The dip at each phi2 came from the trim output steering (about 2.5 mV in a single averager) and from the q outputs and the share, and it needs the two steering paths balanced to well under 1 mV. The common-mode path on cm rang at tt and ss, was unstable at ff and integrated through line stops. It should act only during phi2 with a proportional part that does not vanish between updates. The loop run cost twice the CPU of the earlier deck, because the averagers carried 83 transistors each with their mirrors running at all times. This was attempt 3 of 3 at the equaliser's gain spread.

## 6 After the window keeper

Half of the spread came from eq_clockgen, whose window was one period at ss and two at tt and ff. With the keeper on ub (eq_clockgen-crossing-hot-window.md) and the averager's output switches in the IP, eqcheck at revision 77ab833 gave updates of 1.47, 0.285 and 4.10 mV per ps and loop gains of 0.35, 0.068 and 0.98 at 0.24 ps/mV at tt, ss and ff, a spread of 14:1 (from 32:1). The averager's Gm and output conductance still carry the rest, and the 60-cycle settling is not met at ss (about 344 cycles). At ff the duty mode, which has twice the gain (DR-26), sits near 2 an update and alternates in sign. With the IP's phase buffers and loads in the bench (DR-18, revision 8234fc7) the loop gains were 0.28, 0.051 and 0.87, a spread of 17:1.
