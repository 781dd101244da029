# Charge pump: net switching charge at ff, 0.665 V and 125 C

## 1 Observation

At the crossing ff_0p665v_125c (bench pump, schematic) the net switching charge with aligned detector inputs was -0.1228 fC a cycle on revision 4e1e26d (-0.123 fC on 93463cf), where the row pump_qnet allows -0.1 to 0.1 fC. The current match at the same crossing was 0.32 %, well inside its row. The slow crossing made cold, which now simulates, lies at the other side of the range at +0.0916 fC.

## 2 Reading

The charge of each of the twelve cycles of the aligned run was integrated from the ammeter current. It settles to a steady value within two cycles at every corner, so the figure is an offset and not a settling residue. The up and dn pulses are matched within 0.05 ps at vdd/2 and swing to the rail. Each cycle was split at the middle of the up pulse into the charge around the switches turning on and the charge around them turning off. The split is given in the next table (cycle 10 of each aligned run).

| Corner | Pulse width (ps) | Turn-on (fC) | Turn-off (fC) | Net (fC) |
|---|---|---|---|---|
| tt_0p70v_25c | 25.8 | +0.031 | -0.054 | -0.023 |
| ss_0p665v_125c | 35.0 | -0.007 | -0.050 | -0.057 |
| ff_0p735v_m40c | 20.0 | +0.051 | -0.102 | -0.051 |
| ss_0p665v_m40c | 29.5 | +0.033 | +0.059 | +0.092 |
| ff_0p665v_125c | 25.7 | +0.023 | -0.146 | -0.123 |
| ss_0p665v_125c_rc085 | 35.0 | -0.007 | -0.049 | -0.056 |

## 3 Cause

The turn-on charge stays within -0.01 to +0.05 fC, and the spread comes from the turn-off. The steering drivers make before they break by giving each last stage one slow edge: up_g rises slowly through a 2-fin PMOS, and dn_g falls slowly through the 3-fin NMOS Nn_dg. The two slow edges are set by devices of opposite type, whose strengths move apart with process, supply and temperature, so the break of the up switch and of the dn switch no longer match. Their difference runs from +0.06 fC at ss and -40 C to -0.15 fC at ff, 0.665 V and 125 C.

## 4 Fix needed

The net charge over the corners and crossings spans -0.123 to +0.092 fC, 0.215 fC, which is wider than the row's whole range of 0.2 fC. A trim of Nn_dg only shifts the span, so no trim holds every case. The aligned deck of each crossing run was repeated with Nn_dg at 2 and 4 fins instead of 3, and the net charge a cycle is given in the next table.

| Nn_dg fins | ss_0p665v_m40c (fC) | ff_0p665v_125c (fC) |
|---|---|---|
| 2 | -0.113 | -0.367 |
| 3 | +0.092 | -0.123 |
| 4 | +0.231 | +0.065 |

The mend needs the two breaks to track, for example slow edges on both switches set by devices of one type, or matched dummy switches that cancel the charge of each break. That change moves pump_qnet and the pump's switching at every locked corner, and with them the model and loop figures, so the block was left unchanged.

## 5 Status

The steering drive of revision 95fb401 gives every switch gate the same last stage and sets the make-before-break in a middle stage, so both breaks are set by edges of the same shape (doc/notes/charge_pump-qnet-ss-cold.md). With it the net charge is +0.066 fC at ff_0p665v_125c (`signoff sim crossings/rxdll_crossings.toml pump --corner ff_0p665v_125c --at wire_scale=1.0 -j 1`, revision ff2a8ea, schematic) and +0.024 fC at ss_0p665v_m40c (the pump bench at ss_0p665v_125c with temp -40), inside the row's range. The same run repeats the crossing at temp -40 for the ss-cold rows, which gives +0.039 fC and a match of 0.62 %.
