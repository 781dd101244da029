# Charge pump: static phase error of tens of picoseconds under mismatch

## 1 Observation

With 20 mV sigma on every transistor instance of the detector, pump and bias, the detector bench (`python3 benches/mismatch_loop_budget.py` at revision 5288dbc, schematic, vctrl at vmid, 500 ps) put the static phase error at 41 ps sigma at tt_0p70v_25c and 45 ps at ss_0p665v_125c, with a worst seed of -104 ps at tt. One seed at tt had no lock point within 0.3 of a period. The replica alone gave 31.6 ps sigma and the sources and sinks 9.5 ps.

## 2 Cause

The servo matches the pump's up and dn currents to a replica, so the match is the ratio of four 36-fin sources and four 20-fin sinks to a single 36-fin source and a single 20-fin sink in the replica. Each of these is one instance with one 20 mV offset, and at l=40n they ran at a gm/I of 12 to 25 /V, so one instance moved its current by 24 to 50 %. With 25 to 35 ps of reset overlap in the detector that is tens of picoseconds.

## 3 Fix

Sources, sinks and replica are single-fin instances at l=160n, written m=N, at half the old width over length, so each instance carries more current at a higher overdrive and a lower gm/I. The replica is now a full copy of the pump (288 source and 160 sink instances against 288 and 160, since raised to 295 and 164 on both), so its offset counts no more than the pump's own. The servo and dump buffer inputs and the steering drive are the old sizes split into single-fin instances. The replica now draws the pump current again, about 0.13 mW at tt.

A quarter of the old width over length (l=160n, 144 and 80 instances in the pump) starved the sinks at ss_0p665v_125c, where the pump current fell to 150 to 164 uA. The same density at l=320n with twice the count stalled the operating point of the pump bench's flags deck at ss (dynamic gmin stepping, true gmin stepping and source stepping all failed).

The rebuilt pump and detector of this note are in the IP since revision 95fb401, with a new steering drive that holds pump_qnet_ss_cold (doc/notes/charge_pump-qnet-ss-cold.md).
