# Charge pump: no operating point at ss and -40 C with the new steering drive

## 1 Observation

With the middle stages added to the steering drive, the pump bench found no operating point for its flags deck at vlo - 10 mV at ss_0p665v_125c with temp -40 (dynamic gmin stepping, true gmin stepping and source stepping all failed, "trouble with node ibias"). The same drive converged at every other corner and for every other deck.

## 2 Cause

While en is low at the operating point, the node between the two nmos devices of each input nand (up_m and dn_m) sits between two off devices. As in the detector (note "pfd: no operating point at ss and -40 C with single-fin instances"), the kit's models have no junction leakage, so at -40 C these nodes are held only by subthreshold currents and the Jacobian is close to singular.

## 3 Fix

A 1 Gohm resistor from up_m and from dn_m to vss stands in for the missing leakage, and the node settles at 6 mV. Every deck of the pump bench then converged at ss and -40 C, and the net charge at the other corners did not move.
