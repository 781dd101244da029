# averager: trim update against the shared mean

## 1 Design

Each stage has one averager, which holds the stage's two trims (trim_r, trim_f) on 100 fF capacitors and updates them once per equaliser cycle, during phi2. Each trim has its own five-transistor transconductor. A pmos pair compares the held interval charge (q_r or q_f) with the mean bus. The mean side sources its current straight into the trim, and the interval side sinks the same current from the trim through an nmos mirror. A long interval leaves its capacitor above the mean, so its trim rises. The transconductors are matched and every input is compared with the same bus, and the mean bus is the exact mean of the eight charges, so the eight corrections sum to zero.

The tails are pmos copies of a bias diode that only carries current while phi2 is high. A pmos pull-up takes the bias to vdd when phi2 falls, and the mirrors return to vss through their own phi2 switch. Both halves of each transconductor therefore stop within a few tens of picoseconds, before phi3 empties the interval capacitors.

Each transconductor reaches its trim through a transmission gate that conducts only while phi2 is high, so no current reaches the trims between updates. While eq_en is low a pmos holds the transconductor's output at half. Both devices of the off gate then see mid-range on one side and the trim on the other, and stay well below threshold even at 125 C. Without the gate the tails' off current lifted every trim towards 0.6 V and the floating mirror return tied the two trims of a stage together, up to 0.47 V over a 10 us standby at ss (doc/notes/model-standby-trim-droop.md).

No interval changes when every trim moves together, so the common mode of the trims is held by a separate path. An nmos pair in each averager compares the stage's two trims with mid-range (half, a divider of two equal resistors). The trim side is mirrored into the mean bus, and a copy of half the tail current sinks from the bus, so the net current lifts the bus when the trims sit high. The mid-range side drains to vdd, because the mean bus sits near 0.18 V and is too low for a pair drain. Raising the bus lowers every trim by the same amount. The four averagers drive the same bus, so the loop acts on the mean of all eight trims.

preset high connects both trims to half through nmos switches. It must be high during reset, band search and every restart, and released after the first complete window.

## 2 Ports

The port order is given in the next table. eq_en was added after phi2 with the output switches.

| Port | Direction | Description |
|---|---|---|
| q_r, q_f | in | held interval charges from the stage's dvvc |
| mean | inout | mean bus, common to the four dvvc and averager blocks |
| phi2 | in | update window |
| eq_en | in | equaliser enable; low holds the transconductor outputs at half |
| preset | in | high holds both trims at vdd/2 |
| ieq | in | bias gate, nmos_lvt nfin=2 l=40n carrying 5 uA |
| trim_r, trim_f | out | trims of the stage, higher is faster |
| vdd, vss | supply | |

## 3 Results

The figures below come from the schematic at tt_0p70v_25c (eqcheck in the sign-off run of revision 607036a). The check runs open loop at 2 GHz, with each phase driven by the IP's phase buffer into the IP's gate and lane loads. In the first run the interval that ends at P2 is 5 ps long and the next one 5 ps short, and the trims start at vdd/2 under preset. In the second run the intervals are equal, every trim starts 40 mV above vdd/2, and trim_r1 and trim_f1 start a further 20 mV above and below. Slopes are fitted over the updates after preset.

The results are given in the next table. The common movement is the sum of the eight slopes divided by eight.

| Quantity | Value |
|---|---|
| trim_r2, ends the long interval | +5.62 mV/update |
| trim_r3, ends the short interval | -5.58 mV/update |
| sum of the eight trims | -2.11 mV/update |
| worst untouched trim, common movement removed | 0.52 mV/update |
| common-mode gain | 0.44 per update |
| common-mode rest point | -1.3 mV from vdd/2 |
| largest step of an untouched trim near rest, equal intervals | 1.45 mV |
| differential leak | 8.2 % of the trim difference per update |
| transistors | 33 |

The update gain is 1.18 mV per ps of interval error per update, after the common movement is removed. With the trim sensitivity S, the loop gain per update is that figure times S, and one update takes eight reference cycles. The settling estimate to 5 % of an initial error is given in the next table.

| S (ps/mV) | Gain per update | Cycles to 5 % |
|---|---|---|
| 0.14 | 0.16 | 136 |
| 0.185 | 0.22 | 104 |
| 0.24 | 0.28 | 80 |

The same check gave 0.214 mV per ps at ss_0p665v_125c (loop gain 0.051 at 0.24 ps/mV, about 456 cycles) and 3.56 mV per ps at ff_0p735v_m40c (0.85, 16 cycles). At ff the common-mode gain is 1.04 an update, so the mean trim overshoots its rest point at every update and settles with alternating sign.

Near rest each update moves a trim by at most 1.45 mV, which shifts an edge by 0.27 ps at 0.185 ps/mV.

## 4 Limits

The gain scales with the phi2 length, which is two reference periods, so it is about 20 % lower at 2.4 GHz and 25 % higher at 1.6 GHz than at 2 GHz.

The transconductor output is the drain of a pmos whose source sits only about 0.15 V above the trim, so its output conductance is high. During each update the trims are pulled towards each other by 8.2 % of their difference at tt, 13.2 % at ss and 8.0 % at ff. In closed loop this leaves an interval error of about that share of the trim difference divided by the update gain, for example 2.1 ps at tt and 18 ps at ss for a 30 mV difference between two trims. A cascode or a mirrored pmos output would reduce it at the cost of two to four devices for each trim.

The common-mode loop settles faster than the differential one (0.44 against 0.22 an update at tt). It moves every trim alike and does not disturb the spacing, but the main loop sees it as a change of line delay.

The mismatch of the transconductors is not cancelled. An offset of V (in mV) between the two inputs leaves an interval error of V / 2.45 ps.
