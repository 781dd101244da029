# dvvc: interval-to-charge converter

## 1 Design

Each stage has one dvvc, which turns the two intervals that end at the stage's outputs into charge. Interval a runs from P(a) rising to P(a+1) rising. For stage k the rising-edge interval ends at P(k) and the falling-edge interval ends at P(k+4).

The four dvvc blocks share one charging bus (ichg). Each dvvc feeds it with a pmos mirror of ieq, 10 uA, so the bus carries 40 uA. Exactly one of the eight steering paths conducts at any time, because the eight interval pulses tile the period. The current for interval a flows while P(a) is high and P(a+1) is low. Each path is a series pair of pmos devices, one gated by P(a+4) (the complement of P(a)) and one gated by P(a+1), and each device is four repeated instances. Every interval is therefore charged by the same summed source, and mismatch between the source copies does not enter the comparison.

Each interval has its own enable latch, a transmission gate that passes phi1 while P(a+4) is high. The interval carries no current during that half period, and the latch holds through the half period in which the interval can conduct, so a window edge never splits a pulse. The latch node drives the window switch and the dump device directly. It floats while the interval conducts, which the nmos window switch tolerates because its source sits near vss. An enabled path charges a held capacitor (q, 12.5 fF) and its copy (12.5 fF) through one nmos window switch of l = 40 nm. The long channel keeps the leakage from the parked head node small. A disabled path dumps into vss, so the bus never stops. At the end of the window the copies are shared on the mean bus during phi2, which then holds the mean of the eight charges. The held capacitors keep their own charge for the averager. phi3 resets both.

phi1 must change between two latch closures. The closures fall on the eight phase edges, so the phi1 edges must lie inside one T/8 slot. eq_clockgen retimes phi1 on p0, and its edges follow p0 by 20 to 28 ps at tt. This leaves at least 20 ps on either side at 2 GHz and about 24 ps before the next closure at 2.4 GHz.

## 2 Ports

The port order is given in the next table. It is unchanged from the first cut.

| Port | Direction | Description |
|---|---|---|
| start_r | in | P(k+3), opens the rising-edge interval's steering on its falling edge |
| stop_r | in | P(k), ends the rising-edge interval on its rising edge |
| start_f | in | P(k-1), opens the falling-edge interval's steering on its falling edge |
| stop_f | in | P(k+4), ends the falling-edge interval on its rising edge |
| phi1 | in | window from eq_clockgen, retimed on p0 |
| phi2 | in | share and compare |
| phi3 | in | reset |
| ieq | in | bias gate, nmos_lvt nfin=2 l=40n carrying 5 uA |
| ichg | inout | charging bus, common to the four dvvc blocks |
| mean | inout | mean bus, common to the four dvvc and averager blocks |
| q_r, q_f | out | held interval charge, to the averager |
| vdd, vss | supply | |

Indices are modulo 8. start_r and start_f are complements, so each latch takes its nmos gate from one and its pmos gate from the other. Every phase drives eight steering gates and two latch gates.

## 3 Results

The figures below come from eqcheck in the sign-off run of revision 607036a (schematic). The check runs open loop at 2 GHz. Each phase is driven by the IP's phase buffer into the IP's gate load and the loop bench's lane load, and clk_div by a two-inverter driver (DR-18). The conversion gain is the difference of the held charges of the long and the short interval over their 10 ps difference.

| Quantity | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| conversion gain (q per ps of interval error) | 2.77 mV/ps | 1.82 mV/ps | 3.86 mV/ps |
| worst untouched trim move, common movement removed | 0.52 mV/update | 0.14 mV/update | 1.33 mV/update |
| the same as an apparent interval error | 0.44 ps | 0.67 ps | 0.37 ps |

The block has 35 transistors. The apparent error is the untouched move divided by the update gain (1.18, 0.214 and 3.56 mV per ps). The first cut's check at tt, with ideal bench phases, read the two intervals that start on an edge of p0 (0 and 4) 0.53 and 0.62 ps short and every other untouched interval within 0.3 ps (its revision was not recorded); the bench now prints only the worst untouched move.
