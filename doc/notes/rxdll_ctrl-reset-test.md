# rxdll_ctrl: unknown outputs in the first reset test

## 1 What was seen

The first run of the reset test counted 19 unknown output bits, all in the samples taken during reset before the first clock edge.

## 2 Cause

The testbench declared rst_n with an initial value of 0. Icarus applies such an initial value before the always blocks start, so no falling edge of rst_n reached the asynchronous resets, and the flip-flops stayed unknown until the first rising clock edge. A second problem hid behind it: Icarus 13 returned 1 from $isunknown of a concatenation of known signals.

## 3 Fix

rst_n now starts unknown and is driven low after 100 ps, which is how a power-up reset reaches the flip-flops. The testbenches test for unknown bits bit by bit or with a reduction XOR compared against x, and not with $isunknown. The test now gives 0 unknown bits over 503 samples, including a second reset asserted with both clocks stopped.
