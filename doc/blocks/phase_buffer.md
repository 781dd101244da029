# phase_buffer: phase driver

## 1 Design

The buffer is two inverters. The input inverter (3+3 fins) is the only load that the buffer puts on a delay stage, and it drives the output inverter at a fan-out of about four. The output inverter (14 pmos and 10 nmos fins) drives the phase's distribution wire, a pi of 5 fF, 100 ohm and 5 fF that scales with wire_scale, and four sampler loads at its far end. It was sized for a 20 to 80 % rise under 15 ps at the far end. The block contains 4 transistors.

The top level uses the same buffer for all eight phases and for the detector's reference (ref_fb), which carries its own wire and four sampler loads, so that the buffer delay of P4 cancels at the detector. Stage 4 has no next stage, so two buffer inputs on each of its outputs stand in for one stage input. A further buffer input on ref_pd pads it to the load of the first stage's input on ref_p. Beyond its wire and samplers, each phase also drives the detector, the monitor, the dvvc inputs or the equaliser clock, which load them unequally (P4 carries 16 fins of gate at l=20n, ref_fb 6 and P5 to P7 10 with the present equaliser). One padding inverter on each of the other phases and on ref_fb brings them all to P4's 16 fins, so every buffer sees the same load and ref_fb's delay matches P4's. A unit test sums the gate load on each of these nets through the netlists and fails when they differ.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| in | in | stage output, 3+3 fin gate load |
| out | out | phase, to the distribution wire and four sampler loads |
| vdd, vss | supply | 0.7 V |

## 3 Results

The tune bench loads each of its nine buffers as in the top level and reads the 20 to 80 % rise at the far end of the P4 wire in the last period of the trim run. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml tune -j 1 --out build/signoff/tune_all`.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| p4_rise_ps, wire_scale 1 | 14.4 | 23.7 | 9.4 |
| p4_rise_ps, wire_scale 2 | 25.2 | 42.4 | 15.7 |

The rise meets the 15 ps sizing aim at tt and ff with the estimated wire load and misses it at ss. With every wire load doubled it misses it at tt and ss.

The buffer delay is not measured on its own, because the tune bench reads the stage delay from a replica buffer to the P4 buffer, so the buffer delay cancels. The falling edge, duty-cycle distortion, mismatch between buffers and power are not measured by this bench. The equaliser senses the intervals at the buffer outputs, so a static difference between buffers is corrected with the stage mismatch.
