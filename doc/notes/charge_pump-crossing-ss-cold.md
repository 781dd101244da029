# Charge pump: pump bench finds no operating point at ss and -40 C

## 1 Observation

At the crossing ss_0p665v_m40c (`make crossings` at revision 93463cf, bench pump, schematic) the pump bench stopped in its fourth deck, hold_up_hi, and printed no figure. Dynamic gmin stepping, true gmin stepping and source stepping all failed, and every node except the sources ended at nan.

## 2 Cause

The failure is numerical, not a circuit fault. From the default start at 0 V, Newton's iteration at -40 C steps into a region where the BSIM-CMG model returns nan, and none of ngspice's fallbacks recovers. The bench's hold_up_hi deck was repeated as a plain operating point at 105 values of vctrl from 0.200 to 0.460 V (2.5 mV apart) at this crossing on revision 4e4a0e4. The operating point failed at 11 of them, scattered over the range (0.210, 0.2275, 0.235, 0.290, 0.3075, 0.310, 0.345, 0.3675, 0.3775, 0.4225 and 0.440 V). Where it was found it was ordinary: ibias 0.3529 V, icp 0.2838 V and vbn 0.3496 V at every vctrl, and the replica node within 2 mV of vctrl. On this revision vhi (0.3600 V) happens to converge, so the bench ran, but only by chance.

`.option itl1=500` still failed at 0.235 V. A `.nodeset` on the three diode-connected bias nodes (ibias, icp and the pump's vbn) converged at all 11 failing points, both at the solved values and at vdd/2.

## 3 Fix

The pump bench now starts every operating point from a nodeset on those three nodes. The first deck (levels) uses vdd/2, and every later deck uses the values that the first deck's operating point gave at the same corner. The start-up case runs under uic, where ngspice would take a nodeset as a starting value, so its deck drops the line and still starts at 0 V.

The figures at the locked corners do not move. Against the same bench without the nodeset, pump_match, pump_qnet, pump_window_flags and gain_ratio_2ps were identical at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c, and iavg_early_ua at ff moved by 0.001 uA. The start-up deck is the same text as before apart from the commented line and two more saved nodes, and its figures at ff were identical.
