# Charge pump: pump bench finds no operating point at ss and -40 C

## 1 Observation

At the crossing ss_0p665v_m40c (`make crossings`, bench pump, schematic) the pump bench stopped in its fourth deck, hold_up_hi, and printed no figure. ngspice's operating point failed there: dynamic gmin stepping, true gmin stepping and source stepping all failed, every node except the sources ended at nan, and the trouble was reported at node ibias. The rows pump_match and pump_qnet were therefore not measured at this crossing. The levels, hold_up_lo, hold_dn_lo, hold_up_mid and hold_dn_mid decks had run before it without error.

## 2 Reading

The operating point of that deck was repeated alone (`.op` in place of `.tran`) at several vctrl values, with the bench's own header and cells. The results are given in the next table.

| vctrl (V) | Operating point | v(ibias) (V) | v(xcp.rep) (V) |
|---|---|---|---|
| 0.350 | found | 0.3529 | 0.3503 |
| 0.355 | nan | | |
| 0.360 | found | 0.3529 | 0.3604 |
| 0.360047 (vhi) | nan | | |
| 0.365 | found | 0.3529 | 0.3655 |

Where a solution is found it is an ordinary one: the bias node does not move, and the replica node follows vctrl within 0.5 mV, as the servo intends. The failing vhi case converged to the same solution (ibias 0.3529 V, replica 0.3605 V) as soon as the Newton path was changed in any way, by a `.nodeset` on ibias and icp, by `.option itl1=500`, by `gmin=1e-15` or by `rshunt=1e12`.

## 3 Likely cause

The failure is numerical, not a circuit fault. From the default starting point, Newton's iteration at -40 C steps into a region where the BSIM-CMG model returns nan (the replica sink node rep_n was the first to go), and none of ngspice's fallbacks recovers. The locked corners happen to avoid it. The bench needs a more robust start for its operating point, for example a `.nodeset` on the bias nodes or a larger iteration limit, and the pump's figures at this crossing must then be taken again. The block itself was not changed here.
