# phase_monitor: early, lock-window and harmonic samplers

## 1 Design

Four true single-phase flip-flops (TSPC) sample on the rising edge of a sample clock made from ref by two inverters. The first is nfin 1 and the second is nfin 2 drawn at l=26n. Three of the flip-flops sample p4 through a chain of six nfin 1 inverters, at taps two, four and six inverters deep. The centre tap is matched to the sample clock, so its flip-flop samples p4 at the ref edge. The shallow tap samples p4 one inverter pair later than the ref edge, and the deep tap one pair earlier. The fourth flip-flop has a NAND of p1, p2 and p3 as its first stage. The flip-flops drive the outputs through small gates, so the outputs are registered on the rising edge of ref.

The outputs are defined in the next table.

| Output | High when |
|---|---|
| early | p4 was already high at the ref edge |
| inwin | p4 was high one inverter pair after the ref edge and low one pair before it |
| harm | any of p1, p2 and p3 was low at the ref edge |

The first stages on ref and p4 are both nfin 1 inverters, so the monitor adds no skew between the phase and the reference that the PFD compares.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ref | in | the PFD's reference, rising at T/2 |
| p1, p2, p3 | in | buffered phases, rail to rail, one nfin 1 gate pair each |
| p4 | in | buffered phase, the PFD's feedback |
| early, inwin, harm | out | registered on the rising edge of ref |
| vdd, vss | supply | 0.7 V |

## 3 Timing

A sample taken at a rising ref edge appears on the outputs 30 to 50 ps later at the typical corner, and the outputs then hold until the next rising edge. inwin is a NOR of two flip-flops, so it can glitch for a few picoseconds in a cycle where both p4 samples change. When p4 lies within about 1 ps of a threshold, the output of that flip-flop can stay between the rails for the rest of the cycle, so the logic must read the outputs through synchronisers.

The lock window and the early threshold were found by sweeping the p4 offset from -20 to +20 ps in 1 ps steps, one offset per cycle, with the bench drivers of the clocks bench and the cell netlist of each corner. They are given in the next table.

| Corner | inwin high from (ps) | inwin high to (ps) | early threshold (ps) |
|---|---|---|---|
| tt_0p70v_25c | -10 | +10 | -1 to 0 |
| ss_0p665v_125c | -15 | +13 | -2 to -1 |
| ff_0p735v_m40c | -7 | +7 | -1 to 0 |

The offset is p4 rising minus ref rising at the block's pins, and the early threshold lies between the last offset read as early and the first one read as late.

## 4 Results

The clocks bench drives ref and p1 to p4 from ideal sources through one nfin 2 inverter each. It sets p4 at -30, -5, +5 and +30 ps from ref with p1 to p3 at 3T/8, 2T/8 and T/8 before ref, and then moves p2 by half a period for the harmonic pattern. `signoff sim signoff/rxdll.toml clocks --corner CORNER` gave the expected readings at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, which are given in the next table.

| p4 offset | early | inwin | harm |
|---|---|---|---|
| -30 ps | 1 | 0 | 0 |
| -5 ps | 1 | 1 | 0 |
| +5 ps | 0 | 1 | 0 |
| +30 ps | 0 | 0 | 0 |
| 0 ps, p2 late by T/2 | | | 1 |

The bench counts the readings that differ from this table as monitor_flag_errors, which the row monitor_flags holds at 0. It was 0 at all three corners.

## 5 Integration

The block contains 68 transistors. Its flip-flops hold their state on dynamic nodes for at most one period, which is safe down to 1.6 GHz. With ref stopped the outputs are not valid.
