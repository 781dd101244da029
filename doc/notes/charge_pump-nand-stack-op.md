# Charge pump: no operating point at ss and -40 C with the new steering drive

## 1 Observation

With the middle stages added to the steering drive, the pump bench found no operating point for its flags deck at vlo - 10 mV at ss_0p665v_125c with temp -40 (dynamic gmin stepping, true gmin stepping and source stepping all failed, "trouble with node ibias"). The same drive converged at every other corner and for every other deck.

## 2 Cause

While en is low at the operating point, the node between the two nmos devices of each input nand (up_m and dn_m) sits between two off devices. As in the detector (note "pfd: no operating point at ss and -40 C with single-fin instances"), the kit's models have no junction leakage, so at -40 C these nodes are held only by subthreshold currents and the Jacobian is close to singular.

## 3 Fix

A resistor from up_m and from dn_m to vss stands in for the missing leakage. At 1 Gohm, the value used in the detector, every deck of the pump bench converged at ss and -40 C, but the crossing ff_0p665v_125c run at temp -40 then found no operating point in its hold_up_hi deck, Removing them brought the crossing back, and tying them to vdd or changing them to 100 Mohm or 10 Gohm each made both cases converge. The resistors are 100 Mohm to vss, which passes at most 7 nA while en is low and nothing measurable while the nand's lower device is on. The pump bench then converged in every deck at every corner and at ss and -40 C, and its figures moved by at most 0.004 points of match and 0.0002 fC of net charge.
