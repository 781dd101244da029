# averager: trim update against the shared mean

## 1 Design

Each stage has one averager, which holds the stage's two trims (trim_r, trim_f) on 100 fF capacitors and updates them once per equaliser cycle, during phi2. Each trim has its own gated transconductor. A pmos pair compares the held interval charge (q_r or q_f) with the mean bus, and a symmetric mirror returns the difference of the two branch currents to the trim capacitor. A long interval leaves its capacitor above the mean, so its trim rises. The transconductors are matched and every input is compared with the same bus, and the mean bus is the exact mean of the eight charges, so the eight corrections sum to zero.

No interval changes when every trim moves together, so the common mode of the trims is held by a separate path. A third transconductor in each averager compares the stage's two trims with mid-range (half, a divider of two equal resistors) and steers current into the mean bus during phi2. Raising the bus lowers every trim by the same amount. The four averagers drive the same bus, so the loop acts on the mean of all eight trims. Its tail is two ieq copies in series, which keeps it slower than the differential loop.

preset high connects both trims to half through transmission gates. It must be high during reset, band search and every restart, and released before the first window that should count.

## 2 Ports

The port order is given in the next table.

| Port | Direction | Description |
|---|---|---|
| q_r, q_f | in | held interval charges from the stage's dvvc |
| mean | inout | mean bus, common to the four dvvc and averager blocks |
| phi2 | in | update window |
| preset | in | high holds both trims at vdd/2 |
| ieq | in | bias gate, nmos_lvt nfin=2 l=40n carrying 5 uA |
| trim_r, trim_f | out | trims of the stage, higher is faster |
| vdd, vss | supply | |

## 3 Results

The figures below come from the schematic at tt_0p70v_25c (`signoff sim build/dev/equaliser.toml eqcheck --corner tt_0p70v_25c`). The check runs open loop at 2 GHz, with the interval that ends at P2 5 ps long and the next one 5 ps short, and fits the trim movement per update from 21 ns to 57 ns. The differential column removes the common movement (the sum divided by eight), which comes from the common-mode loop still settling.

| Quantity | Printed | Differential |
|---|---|---|
| trim_r2, ends the long interval | +2.69 mV/update | +3.22 mV/update |
| trim_r3, ends the short interval | -3.70 mV/update | -3.17 mV/update |
| sum of the eight trims | -4.24 mV/update | 0 by definition |
| trim_f3, untouched | -0.46 mV/update | +0.07 mV/update |
| worst untouched trim (trim_f1) | 0.96 mV/update | 0.43 mV/update |

The differential gain is 0.64 mV per ps of interval error per update. With a trim sensitivity S in ps/mV, the closed-loop gain per update is 0.64 S, and one update takes eight reference cycles. The settling estimate to 5 % of the initial error is given in the next table.

| S (ps/mV) | Gain per update | Cycles to 5 % |
|---|---|---|
| 0.2 | 0.13 | 176 |
| 0.25 | 0.16 | 144 |
| 1.0 | 0.64 | 24 |

The common-mode loop took the mean trim from +51 mV to -12 mV (relative to vdd/2) in eight updates, and its resting point is about 15 mV below vdd/2 because each update gives every trim the same small negative kick. The averager has 39 transistors.

## 4 Limits

The whole sensitivity range of 0.2 to 1 ps/mV cannot meet both the 150-cycle settling and the bandwidth ceiling at once. At 1 ps/mV the fastest mode reaches about 40 MHz at 2 GHz, which is above the main loop. The gain was set for settling at the nominal stage gain of 0.25 ps/mV. Each update also dips every trim by about 0.8 mV while the transconductors start (read from the mean of the eight trims late in the check). The dip moves every stage alike and can shift P4 by up to 4 S times the dip, 0.8 ps at 0.25 ps/mV, which is above the 0.4 ps given to the equaliser's update in the jitter budget. The mismatch of the transconductors is not cancelled. An offset of V (in mV) between the two inputs leaves an interval error of V / 1.9 ps.
