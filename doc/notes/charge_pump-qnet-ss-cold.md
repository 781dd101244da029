# Charge pump: net switching charge at ss and -40 C out of limits

## 1 Observation

With the pump and detector rebuilt from single-fin instances (revision 5e8f834), the aligned case of the pump bench gave a net charge of -0.050 fC at ss_0p665v_125c and +0.165 fC at ss with temp -40 (row pump_qnet_ss_cold, limit 0.1 fC), +0.012 fC at tt_0p70v_25c and -0.025 fC at ff_0p735v_m40c. The spread between ss hot and ss cold was 0.215 fC, more than the 0.2 fC between the limits, so no single trim held both. Restoring the old steering drive (0.237 fC) and halving the source count (0.20 fC) did not narrow the spread, and trims of the dn output driver moved the level but not the spread.

## 2 Cause

The charge was split into its up and dn parts in a development copy of the bench's aligned deck, with a 0 V source in series with the drain of each of the four steering switches. The up switch delivered 3.76 fC a cycle at ss hot and 3.33 fC at ss cold, and the dn switch drew 3.82 fC and 3.17 fC. Both parts are pulses of only 16 to 27 ps, the detector's reset overlap, and neither comes close to the held current times the pulse width.

Each pair was made to make before it breaks by slow turn-off edges, a 2-fin pull-up on each 48-fin pmos gate and a 2- or 3-fin pull-down on each 16-fin nmos gate. These edges are slow against the pulse. The gate of the up side's dump switch (up_d) rose to only 0.30 V at ss hot, 0.37 V at ss cold and 0.41 V at ff before it fell again, so the up current was shared between vctrl and the dump node for the whole pulse, in a ratio set by the pmos threshold. In addition the current of each pair moved across at its fast edges, which are falling (nmos-driven) on the pmos pair and rising (pmos-driven) on the nmos pair. The up pulse therefore followed the drive's nmos delays and the dn pulse its pmos delays, and their difference moved with temperature. The detector takes part only through the pulse width, which is why the old detector moved the level.

## 3 Fix

The four switch gates now have the same last stage (8 pmos and 6 nmos instances), so the two gates of a pair have edges of the same shape and the current crosses over where a rising and a falling edge cross. The width of each current pulse then depends on one rising and one falling delay of the drive in both pairs alike. A skewed middle stage before the last stage delays only the turn-off edges, so each pair still makes before it breaks but the edges that reach the switches are not slowed. The pass gate of the second phase has 2 instances instead of 3, which leaves its phase 1 to 2.7 ps ahead of the inverter's, and with 3 instances the lead was larger and spread the net charge by 0.12 fC.

The steps on the way are given in the next table as the net charge in fC from the development deck, which reads the same figure as the bench (+0.165 fC for the starting point at ss cold). Stage sizes are instances, pmos over nmos for the last stages and fast side over slow side for the middle stages, with the sources and sinks still at 288 and 160.

| Drive | ss, -40 C | ss | tt | ff |
|---|---:|---:|---:|---:|
| skewed last stages (revision 5e8f834) | +0.165 | -0.050 | +0.013 | -0.023 |
| equal last stages 6/4, no middle stage | +0.305 | +0.335 | +0.330 | +0.304 |
| last stages 8/6, middle stage 5/3 on both sides, pass gate 3 | -0.085 | -0.066 | -0.026 | +0.035 |
| last stages 8/6, middle stage 5/3 on both sides, pass gate 2 | +0.070 | +0.078 | +0.082 | +0.080 |
| last stages 8/6, middle stage 5/3 up and 3/2 dn, pass gate 2 (IP) | +0.024 | +0.023 | +0.028 | +0.030 |

Equal last stages alone took the spread down to 0.03 fC but left a level of +0.32 fC, because both pairs broke at the crossing and src_p rose from 0.40 V to 0.59 V at each edge. The middle stage removed most of the break (src_p peaks at 0.52 V at ss cold). With the final drive the up and dn parts are 3.67 and 3.65 fC a cycle at ss cold and 4.37 and 4.35 fC at ss hot, so the two parts now follow each other over temperature. The dn side's middle stage sets the level with little effect on the spread (3/3 gave +0.02 to +0.06 fC and 4/3 +0.04 to +0.05 fC). A single pmos instance there leaves the dn pulse short and gave +0.23 to +0.34 fC, so it must keep at least 2. nmos switches of 48 fins, for equal loads on both last stages, spread the charge by 0.15 fC, and a three times larger last stage on the up side alone overloaded the up nand and cut the up charge by more than half.

With the fix and the sources and sinks raised from 288 and 160 to 295 and 164 instances, the pump bench reads +0.024 fC at ss with temp -40 (row pump_qnet_ss_cold), +0.018 fC at ss, +0.027 fC at tt and +0.031 fC at ff (`signoff sim signoff/rxdll.toml pump`, schematic, revision ff2a8ea). The figures at each corner are in doc/blocks/charge_pump.md.
