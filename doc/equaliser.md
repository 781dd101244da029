# RXDLL equaliser bench

## 1 Method

The bench (benches/equaliser.py with benches/equaliser.sp, a command bench) runs the clock input, the four stages and the phase buffers of rxdll_line, the phase equaliser rxdll_eq and div4 on ref_div, all from the schematic. Each phase carries one lane load and the gate pads of eqcheck.sp, and vctrl is held by a source. A fixed stage offset of 1 fF is added on stage 2's true output (s2p), and the forwarded clock holds ckp high for 50.5 % of the period at 2 GHz.

The lock point is found on the same deck with the trims held at preset. The first run sits 35 mV above the loop bench's preset vctrl and also reads the duty that reaches ckp, because the kit inverters of the clock source shorten it by about 0.17 %. Later runs correct the source by that error and step vctrl by secant until P4 rises within 0.5 ps of ref_fb. The settling run then follows this sequence:

1. The line is enabled after one reference cycle, with the equaliser enabled and in preset from the start.
2. The preset is released at the end of the slots (h2r falling) after cycle 21, so that two transfers run under preset first and clear the start from uic.
3. The calibration gear holds for four transfers after the release. A chain of four flip-flops in the deck drops it at the end of the fourth transfer (sr rising), so that every update pairs slots and an integration of the same gear.
4. Tracking runs for four more frames, and the run stops 144 cycles after the release request.

The preset and the gear are driven by XSPICE flip-flops retimed on the equaliser's own phases. A transfer under preset kicks the trims by up to 15 mV for a few cycles, so the preset is released about eight cycles after a transfer.

## 2 Figures

The eight intervals are read at the phase-buffer outputs in every reference cycle, from P0 rising to P0 rising. The figures are given in the next table.

| Figure | Meaning |
|---|---|
| residual_ps | worst \|interval - T/8\| of each cycle, averaged over the last 32 cycles (two tracking frames) |
| untrimmed_ps | the same over the last four cycles before the release |
| settle_cycles | cycles from the release until the worst error stays within settle_bound_ps |
| settle_bound_ps | twice residual_ps plus 0.3 ps |
| gear_updates, tracking_updates | transfers after the release in each gear, counted on sx |
| first_update_cycles | cycles from the release to the first transfer |
| trim_spread_mv, trim_mean_mv | spread of the eight trims and their mean against vdd/2 over the residual window |
| lock_error_ps | P4 less ref_fb while the trims are held |
| ckp_duty_pct | high share of ckp while the trims are held |

settle_cycles is left out, and the row equaliser_settle then fails as not measured, when untrimmed_ps already lies within the bound or the last cycle lies outside it, because such a run shows no settling to time. Every cycle's eight errors and the eight trims are written to equaliser_trace.csv in the run's folder.

The rows on these figures are given in the next table.

| Row | Figure | Limit |
|---|---|---|
| equaliser_residual | residual_ps | at most 1 ps |
| equaliser_residual_wire2x | residual_ps, wire_scale 2 | at most 1 ps |
| equaliser_settle | settle_cycles | at most 60 |

## 3 Results

The figures of `signoff sim signoff/rxdll.toml equaliser` at revision eb8b459 (schematic, 857 transistors) are given in the next table. The lock search took two or three runs and 16 to 35 CPU seconds of each cpu_s, on a machine shared with other jobs.

| Corner | Wire | untrimmed_ps | residual_ps | settle_cycles | lock_error_ps | trim_spread_mv | cpu_s |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1x | 5.901 | 5.650 | not measured | 1.906 | 54.78 | 365.8 |
| tt_0p70v_25c | 2x | 5.281 | 5.934 | not measured | 1.311 | 70.29 | 335.6 |
| ss_0p665v_125c | 1x | 7.134 | 7.328 | not measured | 0.999 | 44.31 | 255.4 |
| ss_0p665v_125c | 2x | 6.680 | 7.045 | not measured | 1.333 | 38.59 | 228.2 |
| ff_0p735v_m40c | 1x | 8.391 | 8.239 | not measured | 2.627 | 86.56 | 443.2 |
| ff_0p735v_m40c | 2x | 8.235 | 3.282 | 23 | 2.632 | 59.41 | 410.3 |

Every run gave four updates in the gear and four in tracking. The residual misses its row at every corner. At tt and ss it is no smaller than the untrimmed error, and at ff with 1x wire the worst interval at the end (P4 to P5, -8.2 ps) was -1.7 ps before the release.

## 4 What the runs show

The trims move in the right direction on most channels, but slowly. Over the tracking updates at tt, a trim's update is 0.4 to 1.3 mV for each picosecond of its interval's error, about 0.15 an update at 0.19 ps/mV, and at ss 0.14 to 0.87 mV/ps. The ratio drifts from one update to the next with the error almost unchanged, so the updates also carry a part that the present intervals do not explain. The gear updates are no larger than the tracking ones (0.80 mV/ps for trim_r1 in the last gear update at tt, 0.85 in the first tracking one), although phi1 is open for four periods in the gear and two in tracking.

In the gear phi1 also opens for one period right after each transfer, as h2r rises, so it integrates five periods a frame and spills into the slots. The window gated by u low and h2 low opens while h2 has not yet toggled after u falls.

The channel of P6 to P7 (trim_f3) has the lowest ratio, 0.39 to 0.52 mV/ps at tt and 0.14 to 0.16 at ss, and that of P4 to P5 (trim_f1) moves by about +1.3 mV an update at tt with no interval error. P6 to P7 holds the largest error at tt and ss, 5.6 and 7.3 ps at the end of the run, because the 1 fF on s2p delays P7 rising as well as P2.

The first update after the release moves trim_f2 and trim_f3 by -6 and -5 mV at tt and about -14 mV at ff, against intervals that call for a positive move of trim_f3, and the next three updates carry smaller parts of the same pattern. A transfer under preset kicks the trims in the same pattern with the opposite sign (trim_f2 and trim_f3 up by about 3 mV and trim_r1 and trim_r2 down by about 2.5 mV in the second one at tt), so the first update appears to carry the level at which the preset leaves the integrators' virtual grounds, held on plate a into the first transfer.

A trim moves every stage edge after it, up to P4 for trim_r and P0 for trim_f, so trim_r1 to trim_r4 also change P4 to P5 and trim_f1 to trim_f4 change P0 to P1. With vctrl held this couples the two halves of the line. At ff with 1x wire, after the first update P0 to P1 falls from -8.4 to -14.1 ps, trim_r1 follows it down by about 60 mV, and P4 to P5 falls from -1.7 to -10.4 ps and ends at -7.0 ps.
