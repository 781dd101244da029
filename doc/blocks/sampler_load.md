# sampler_load: clock inputs of one lane's samplers

## 1 Design

The block stands for the clock inputs of the four StrongARM samplers of one lane and is used only as a load. Each sampler's clock drives two devices: the tail switch (nmos, 4 fins), sized for the regeneration current at 8 Gb/s, and the output precharge (pmos, 2 fins), sized to reset the output within half a cycle. The four samplers share one clock net and are identical, so each device is written once with m=4, and each of the two local nets carries four samplers' wire load (4 x 0.15 fF, scaled by wire_scale). The clock sees the gate capacitance of 24 fins and their overlap to those nets. The latch, the data inputs and the outputs of the samplers are not modelled.

The m=4 form is the same circuit as four separate samplers on the clock net, and the simulator evaluates two devices instead of eight. In a mismatch run an m=4 device is given 20 mV/sqrt(4), the first-order equivalent of four independent samplers. Every phase drives one sampler_load at the far end of its distribution wire, and the detector's reference replica carries one more. The block contains 2 transistor instances (8 devices).

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ck | in | samplers' clock, a phase after its distribution wire |
| vdd, vss | supply | 0.7 V |

## 3 Results

The block has no figure of its own. It is part of the load in the tune bench, where one sampler_load sits at the far end of each phase wire, so its effect is contained in the phase buffer's rise time (p4_rise_ps) and in the band ranges. Those figures come from the schematic in the sign-off run `signoff run signoff/rxdll.toml`, bench tune, and are given in the phase_buffer description and in RXDLL lock range and wire-load sensitivity.

The input capacitance of the block and the power drawn through it were not measured.

## 4 Four instances against m=4

The two forms were compared in one deck at tt, outside the sign-off configuration: a phase_buffer drove the lane wire with four two-device samplers, and a second one beside it drove the same wire with one sampler_load of m=4, so both were integrated on the same time points (gear, reltol 1e-5, 0.05 ps maximum step, schematic). The far-end waveforms differed by at most 66 pV and their 50 % crossings by less than 1 fs.

The tune bench at tt was run before and after the change (`signoff sim signoff/rxdll.toml tune --corner tt_0p70v_25c`, revision ae02e70 against the tune inputs of revision 8b778af, schematic). The results are given in the next table.

| Figure | ae02e70 | 8b778af | Change |
|---|---:|---:|---:|
| f_low_ghz (GHz) | 0.88611 | 0.88612 | +0.001 % |
| f_high_ghz (GHz) | 4.3594 | 4.3591 | -0.007 % |
| overlap_pct (%) | 50.581 | 50.580 | -0.002 % |
| kv_spread | 1.0654 | 1.0626 | -0.27 % |
| kv_b0_lo to kv_b7_hi, largest change | | | -0.28 to +0.29 % |
| trim_ps_per_mv (ps/mV) | 0.18014 | 0.18041 | +0.15 % |
| p4_rise_ps (ps) | 14.411 | 14.375 | -0.25 % |
| transistors | 348 | 294 | -54 |

The 32 stage delays of the sweep agree within 0.019 ps (0.05 %). The gains are log slopes between vctrl points 33 mV apart, about 7 ps of delay, so a 0.02 ps difference moves a gain by about 0.3 %. That difference comes from the time points, which differ between the two decks. The sweep with m=4 took 13976 accepted points against 12487. Why it takes more was not found, and in the one-lane deck above, run once with each form alone, the two took 3109 and 3065 points. Run side by side with `ngspice -b` from the decks that the bench composed, so that both saw the same machine load, the sweep took 124.6 CPU s against 132.4 (6 % less), with 724 circuit equations against 886. In the loop deck the new time points moved the bandwidth figure at tt by 5 % and saved no CPU time (doc/notes/loop-bandwidth-time-points.md, doc/cpu_budget.md).

