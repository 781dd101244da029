# eqcheck: open-loop check of the frame equaliser

## 1 Bench

eqcheck drives rxdll_eq from eight pulse sources through bench buffers, the IP's phase buffers and a lane load on every phase, with clk_div from a buffered pulse. The equaliser loads its phases unequally (the Johnson counter is clocked on P2 and the slot window sits on P4), so benches/eqcheck.py pads every lighter phase with one inverter up to the gate area of the heaviest, read from the netlist. The preset is held low, and every trim, integrator input, reference and interval plate starts from an initial condition, so that all cases start alike and the stepped trims of the pull case survive the start.

The trims are read 50 ps before each rise of sx. The first two frames carry the start from uic, and the frame's phase at the start moves with the offsets, so each update is the least-squares slope of the samples after 20 ns, which is five frames at 2 GHz. A case whose samples after 20 ns are not one a frame fails. The runs use a 4 ps step cap and are repeated at 2 ps when the start stops on a too-small time step. The eleven cases are given in the next table.

| Case | Stimulus |
|---|---|
| zero | every interval equal |
| late, early | P2 rising 5 ps late or early, its falling edge and P6 unchanged |
| gear_zero, gear_late | zero and late with eq_gear high |
| pull | every trim 40 mV above vdd/2, trim_r1 a further 20 mV above and trim_f1 20 mV below |
| seed1 to seed5 | zero skew, 20 mV sigma threshold offsets on the equaliser's devices alone |

The trim slope is measured in the same command on the line deck, at the vctrl where the nominal line's detector error is zero at 2 GHz in the corner's preset band. Two runs step trim_r1 and trim_f3 by 10 mV in opposite directions and swap the steps, and the slope is the interval lost per mV, averaged over the two intervals. The figures are defined in the next table.

| Figure | Definition |
|---|---|
| zero_worst_mv, zero_worst_ps | worst of the eight zero-case updates less their mean, and the same over update_mv_per_ps |
| trim_long_mv, trim_short_mv | late-case updates of trim_r2 and trim_r3 less their zero-case updates |
| early_long_mv, early_short_mv | early-case updates of trim_r3 and trim_r2 less their zero-case updates |
| update_mv_per_ps | the four figures above, long less short, over four times 5 ps |
| gear_mv_per_ps | gear_late less gear_zero, trim_r2 less trim_r3, over 10 ps |
| trim_slope_ps_per_mv | interval lost per mV of trim on the line deck |
| loop_gain_tracking, loop_gain_gear | update gain of each gear times the trim slope, per frame of 16 cycles |
| offset_worst_ps | worst over the five seeds of the worst update less the mean, over the update gain |
| cm_update_ps | mean update of the seed of largest mean update, with its sign, over the update gain |
| pull_per_update | decay per frame of trim_r1 less trim_f1 in the pull case, less the same difference in the zero case |
| cm_rest_mv, cm_gain | geometric fit of the pull case's mean trim, rest point against vdd/2 |
| window_periods_min/max, phi1_lag_min_ps/max_ps | phi1 width in reference periods and its edges after P0 rising, zero case |

## 2 Figures

The figures of `signoff sim signoff/rxdll.toml eqcheck --corner CORNER` at revision 9af034f (schematic) are given in the next table. Each corner took 464 to 506 CPU s and about 3 minutes on three threads.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Row |
|---|---:|---:|---:|---|
| trim_long_mv | 2.784 | 1.059 | 4.599 | at least 1.0 |
| trim_short_mv | -2.539 | -1.104 | -4.321 | at most -1.0 |
| early_long_mv | 2.518 | 1.113 | 4.585 | at least 1.0 |
| early_short_mv | -2.765 | -1.114 | -5.056 | at most -1.0 |
| update_mv_per_ps | 0.530 | 0.220 | 0.928 | |
| gear_mv_per_ps | 0.813 | 0.349 | 1.518 | |
| trim_slope_ps_per_mv | 0.232 | 0.200 | 0.292 | |
| loop_gain_tracking | 0.123 | 0.044 | 0.271 | 0.30 to 0.50 |
| loop_gain_gear | 0.188 | 0.070 | 0.443 | 0.45 to 0.67 |
| zero_worst_ps | 4.17 | 4.00 | 4.24 | at most 0.3 |
| offset_worst_ps | 38.7 | 63.4 | 24.9 | at most 0.75 |
| cm_update_ps | -9.70 | -17.6 | -10.2 | -0.4 to 0.4 |
| pull_per_update | 0.0126 | 0.0104 | 0.0110 | at most 0.01 |
| cm_rest_mv | -16.0 | -30.3 | -15.6 | -10 to 10 |
| window_periods_min | 2.011 | 2.017 | 2.008 | at least 1.95 |
| phi1_lag_max_ps | 30.7 | 42.8 | 23.1 | at most 42 |

The edge rows and the window rows hold at every corner, and the lag row is missed at ss. The loop gains spread 6.2:1 from ss to ff, although the averager was built for a gain set by a charge balance.

## 3 Transfer

The update to a constant interval error is not complete in one frame. With P2 late at tt, trim_r2 moves 0.98, 1.66, 2.15, 2.49, 2.73, 2.90 and 3.01 mV more than in the zero case in the seven frames, so each frame leaves about 0.7 of the previous frame's shortfall, and the fitted gain is the mean over frames 3 to 7.

A run of seed 2 at tt with offsets on the averagers alone (outside the bench, the same deck with the select narrowed to xavg) moved the trims by -22.6 to +9.9 mV a frame, against -24.6 to +10.7 mV with every equaliser device drawn. The dvvc devices alone gave at most 1.9 mV a frame beyond the zero case and the clock generator and sink alone at most 0.8 mV. In that run, during sg, plate b of the trim_r2 channel sat at 0.332 to 0.347 V while the integrator input g_r2 sat at 0.316 to 0.325 V, so the gap across the closed Nsg switch was still about 15 mV when sg fell, and trim_r2 was still ramping. The integrator's offset is cancelled only if plate b reaches g before sg falls, so an incomplete transfer leaves part of the offset in every update. It also leaves the update gain set by the switch's resistance rather than by the charge balance, which is consistent with the spread over corners.
