# pfd: no operating point at ss and -40 C with single-fin instances

## 1 Observation

After the detector's devices were rewritten as single-fin instances, the pump bench found no operating point at ss_0p665v_125c with temp -40 (dynamic gmin stepping, true gmin stepping and source stepping all failed, "trouble with node ibias"). The old detector converged with the same pump. Rewriting only the output inverters as m=N was enough to break it, and the failure did not depend on the pump's sizes.

## 2 Cause

While the detector is idle, three internal nodes sit between two off devices: rs_p in the reset gate's pmos stack, and up_m and dn_m under the clocked nmos. The kit's models have no junction leakage, so at -40 C these nodes are held only by subthreshold currents that are nearly zero, and the Jacobian is close to singular. Whether Newton's iteration converged depended on small changes anywhere in the deck.

## 3 Fix

A 1 Gohm resistor from each of the three nodes to vss stands in for the missing junction leakage. It passes 0.7 nA at most, which moves a dynamic node by nothing measurable within a period. A resistor from rs_p to vdd instead still failed. With the three resistors every deck of the pump bench converged at ss and -40 C.

The rebuilt pump and detector of this note are in the IP since revision 95fb401, with a new steering drive that holds pump_qnet_ss_cold (doc/notes/charge_pump-qnet-ss-cold.md).
