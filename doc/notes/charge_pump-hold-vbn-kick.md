# Charge pump: hold-case match of 1.2 % after the sinks were lengthened

## 1 Observation

With the long sources and sinks of the mismatch fix, the pump bench's hold cases read 171.4 uA up against 173.5 uA dn at vmid at ss_0p665v_125c (match 1.23 %, limit 1 %). Operating points of pumps with long sinks matched within 0.1 % at tt, and the up current in the hold case was still moving at the end of the 3 ns hold.

## 2 Cause

In a hold case the other current flows into the dump node, which the follower cannot hold at 200 uA, so the idle sink's drain falls by about 0.3 V over the hold. That step couples through the gate-drain capacitance of 320 sink instances into vbn, which a 20 uA diode at low gm/I restored only slowly, and the servo followed the replica sink's share of the disturbance with a lag. The old sinks and replica sink had a third of the fins on vbn and a diode of higher gm/I.

## 3 Fix

The reference mirror copies the 20 uA from icp four times into the sink diode (Np_cy m=32, Nn_rd m=64), so vbn has four times the conductance. The match at ss became 0.22 %. The servo and dump buffer tails keep their currents through the same instance counts. The extra 60 uA is about 0.04 mW at tt.

The rebuilt pump and detector of this note are in the IP since revision 95fb401, with a new steering drive that holds pump_qnet_ss_cold (doc/notes/charge_pump-qnet-ss-cold.md).
