# Window comparator: trip points inside the window

## 1 Observation

After the comparators were rebuilt with 128 input and 64 load instances a side (revision 07adae1, `python3 benches/mismatch_loop_budget.py`, schematic), the pair's offset fell from 23 to 24 mV sigma to 5.9 to 6.0 mV. Without mismatch, below now trips 1.9 mV, 3.9 mV and 1.3 mV above vlo and above trips 2.5 mV, 6.9 mV and 1.6 mV below vhi at tt, ss and ff, against at most 1.1 mV before. The window that the bands must cover is therefore up to 11 mV narrower at ss.

## 2 Cause

Not isolated. The inputs are l=40n and run in deep weak inversion at about 30 nA an instance, so the first stage's gain is set by their output conductance, and the load mirror's two drains sit at different voltages at the trip point.

## 3 Status

Open. Longer inputs or a cascode on the mirror should restore the systematic trip points. An earlier cut with l=160n loads stopped the pump bench's first transient at 2.8 ps with a time step too small at tt, together with the rebuilt pump, and was not pursued.
