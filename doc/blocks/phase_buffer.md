# phase_buffer: phase driver

## 1 Design

The buffer is two inverters. The input inverter (24+24 one-fin instances) is the only load that the buffer puts on a delay stage. Its threshold offset moves the phase by the offset divided by the stage's slow edge rate, so it is built of many instances, and its gate load equals one stage input (the stage's switches), which the loads below rely on. The output inverter (14 pmos and 10 nmos one-fin instances) drives the phase's distribution wire, a pi of 5 fF, 100 ohm and 5 fF that scales with wire_scale, and four sampler loads at its far end. It was sized for a 20 to 80 % rise under 15 ps at the far end. The block has 4 transistor lines and 72 instances.

The top level uses the same buffer for all eight phases and for the detector's reference (ref_fb), which carries its own wire and four sampler loads, so that the buffer delay of P4 cancels at the detector. The reference buffer sits on s0n, the complementary output of the second edge replica, beside stage 1's input, and a buffer input on s0p balances it. Stage 4 drives a load stage, because a buffer input loads a stage more than a stage input does (its middle node swings faster than a starved output), and the load stage carries one buffer input a side. Beyond its wire and samplers, each phase also drives the detector, the monitor, the dvvc inputs or the equaliser clock, which load them unequally (P4 carries 16 fins of gate at l=20n, ref_fb 6 and P5 to P7 10 with the present equaliser). One padding inverter on each of the other phases and on ref_fb brings them all to P4's 16 fins, so every buffer sees the same load and ref_fb's delay matches P4's. A unit test sums the gate load on each of these nets through the netlists and fails when they differ.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| in | in | stage output, 24+24 fin gate load |
| out | out | phase, to the distribution wire and four sampler loads |
| vdd, vss | supply | 0.7 V |

## 3 Results

The tune bench loads each of its nine buffers as in the top level and reads the 20 to 80 % rise at the far end of the P4 wire in the last period of the trim run. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml tune --corner CORNER --at wire_scale=W`, at revision 43e01ac.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| p4_rise_ps, wire_scale 1 | 13.7 | 23.3 | 8.5 |
| p4_rise_ps, wire_scale 2 | 24.9 | 42.5 | 15.2 |

The rise meets the 15 ps sizing aim at tt and ff with the estimated wire load and misses it at ss. With every wire load doubled it misses it at tt and ss.

The interval error that the buffers add under mismatch is given in RXDLL line mismatch budget, section 3. The buffer delay is not measured on its own, because the tune bench reads the stage delay from a replica buffer to the P4 buffer, so the buffer delay cancels. The falling edge, duty-cycle distortion and power are not measured by this bench. The equaliser senses the intervals at the buffer outputs, so a static difference between buffers is corrected with the stage mismatch.
