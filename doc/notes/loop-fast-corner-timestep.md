# loop: time step stall at ff with the edge replicas

## 1 Observation

The loop bench at ff_0p735v_m40c on revision 0fa69db (`signoff sim signoff/rxdll.toml loop --corner ff_0p735v_m40c -j 1`, schematic, edge replicas and band ladder of revision 80c6f6d, bandwidth fit of branch bw) stopped at 12.398 ns, about 17 reference cycles after the line's release, with "Timestep too small ... trouble with node xdrvp.n_m0_d", so no loop row was measured there. The node is the drain inside the kit inverter that drives ckp through 50 ohm.

## 2 Cause

ckp was held low at that time, and its last data points read +1.55e-7, -1.12e-7 and +1.48e-7 V, an oscillation from one time point to the next. That is the trapezoidal method ringing on the kit cell's extracted network, whose time constants are far below the time step. The stall came as ref_fb and P4 rose together at lock, when s0p fell and the dummy buffer input on it (xdm4p0) switched. The replicas brought two more dummy buffers whose outputs carried only 0.15 fF of wire, so they switched in a fraction of a picosecond and cut the step. The same stall stopped the line deck under trap at 1.69 ns at ff and the model bench's impulse sensitivity run at tt, and a loop run started 2 mV lower stopped in the same way.

## 3 Fix

Every dummy buffer output in rxdll_line (dm0p, dmpd, dm4p1, dm4n1) carries 5 fF, the near end of a phase's wire, and the bench decks that copy them do the same. The line deck under trap then ran at tt and ff (nominal intervals within 0.02 ps of the unloaded dummies), and the loop bench at ff on revision 2520eee ran to its end (1143.5 CPU s) and met lock, static phase error, deterministic jitter, bandwidth and model agreement.
