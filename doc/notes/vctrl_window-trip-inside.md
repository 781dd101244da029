# Window comparator: trip points inside the window

## 1 Observation

After the comparators were rebuilt with 128 input and 64 load instances a side (revision 07adae1, `python3 benches/mismatch_loop_budget.py`, schematic), the pair's offset fell from 23 to 24 mV sigma to 5.9 to 6.0 mV. Without mismatch, below tripped 1.9 mV, 3.9 mV and 1.3 mV above vlo and above tripped 2.5 mV, 6.9 mV and 1.6 mV below vhi at tt, ss and ff, against at most 1.1 mV before. On the window bench (`signoff sim signoff/rxdll.toml window --corner ss_0p665v_125c`, schematic, the first line), the window narrowed by these trips and three sigma of each comparator's offset over seeds 1 to 20 lost 32.4 mV of its 95 mV at ss, and bands 0 and 1 no longer overlapped inside it (-7.3 %).

## 2 Cause

The first stage's output lo_o drove an inverter, which switches about 0.1 V below the level of the mirror's diode node lo_a. At the trip point the two drains of the mirror therefore sat 0.1 V apart, and with the l=40n inputs in weak inversion the stage's gain of about 40 turned that into 2 to 7 mV of input offset.

## 3 Fix

The first inverter is replaced by a common-source stage that copies a load side (64 pmos instances at l=320n) into a sink of one reference unit, while the tail is two such units. The second stage then balances with lo_o at lo_a's level, as in a two-stage amplifier. On the window bench the trips without mismatch are 0.11 mV above vlo and 0.07 to 0.08 mV below vhi at every corner, the offset sigma is unchanged (below 4.0 to 4.1 mV, above 2.4 to 2.5 mV, pair 4.3 to 4.4 mV over seeds 1 to 20), and the narrowed window keeps 11.7 % of overlap at ss (runs of the window bench at tt, ss and ff on the schematic, the first line).
