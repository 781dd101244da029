# sampler_load: lane sampler clock input

## 1 Design

The block stands for the clock input of one StrongARM lane sampler and is used only as a load. It contains the two devices that the clock drives: the tail switch (nmos, 4 fins), sized for the regeneration current at 8 Gb/s, and the output precharge (pmos, 2 fins), sized to reset the output within half a cycle. Their drains go to local nets that carry only the wire load, so the clock sees the gate capacitance of six fins and its overlap to those nets. The latch, the data inputs and the outputs of the sampler are not modelled.

Every phase drives four sampler loads at the far end of its distribution wire, and the detector's reference replica carries four more. The block contains 2 transistors.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ck | in | sampler clock, a phase after its distribution wire |
| vdd, vss | supply | 0.7 V |

## 3 Results

The block has no figure of its own. It is part of the load in the tune bench, where four sampler loads sit at the far end of each phase wire, so its effect is contained in the phase buffer's rise time (p4_rise_ps) and in the band ranges. Those figures come from the schematic in the sign-off run `signoff run signoff/rxdll.toml`, bench tune, and are given in the phase_buffer description and in RXDLL lock range and wire-load sensitivity.

The input capacitance of the block and the power drawn through it were not measured.
