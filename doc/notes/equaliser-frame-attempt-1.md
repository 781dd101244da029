# Frame equaliser, first attempt

## 1 Design

The frame equaliser replaces the dvvc, averager and eq_clockgen of the IP with a charge-balance update that needs no comparator. It was built and run open loop and on the line with vctrl held, and it is kept in main's history at revision ebb9ea4, which a revert follows, and at revision 88094bd, which a merge that keeps the IP's tree joins. It is not in the IP. Its blocks are those of the next table.

| Block | Function |
|---|---|
| dvvc | two channels a stage, each timing the interval from P(k) rising to P(k+1) rising onto a 200 fF capacitor Cq, through a pmos gated by P(k+1) on the bus side and an nmos gated by P(k), four instances each, with a common-gate pmos below them |
| averager | two trim integrators (Ct 55 fF) with their virtual grounds g at 0.15 V, and a common-mode pull onto the island |
| eq_clockgen | a frame of 16 reference periods: two periods of integration (four in the calibration gear), the transfer, and eight slots chosen by a Johnson counter on P2 |
| eq_sink | the slot current (P4's high half of one period a channel, through the same devices for all), sampled during the transfer from the island's level, and the references |
| rxdll_eq | the eight channels wired in rxdll.sp, with one tap buffer on every phase |

At the transfer every plate a joins the island xbus and every plate b joins its own g, so each trim moves by its channel's charge less the mean of the eight, and the eight moves sum to zero. Afterwards plate a floats while plate b returns to vrefb, so plate a carries each integrator's offset into the next transfer, where it cancels. The slot charge only keeps the island from climbing frame by frame; its size does not reach the trims.

## 2 Faults found and mended during the attempt

The open-loop runs of trial decks (the equaliser alone on ideal pulse phases through the IP's phase buffers, schematic, tt) showed the faults in the next table. Each fix was applied before the runs of section 3, and the last column says whether a rerun showed the symptom gone.

| Symptom | Cause | Fix | Rerun |
|---|---|---|---|
| the charging bus stood near vdd and delivered little charge | the dump, a pmos to vss, could not sink 40 uA from a head near 0.38 V | an nmos dump with its own enable complement | gone |
| plate a rose 0.2 V in each window | the hold switch of plate b, one minimum fin at 0.35 V, carried the whole charging current | eight fins, later with plate b held at 0.15 V | 50 to 70 mV left |
| a sliver of phi1 at the start of the slots | the frame half gated phi1 after its retiming, which ends up to a period after the raw window | the raw window is gated instead | gone |
| h2 stuck low with glitches | the frame flip-flop was clocked by ub, a dynamic node seen at 0.12 to 0.23 V | a static inverter of u | gone |
| slot switches read levels of 0.55 to 0.62 V | they read the counter's dynamic z nodes, which drift while the clock is low | static complements | gone |
| half of one channel's slot lost | the slots started as the transfer ended, before plate b was held again | slots after the transfer, retimed on P2 into P4's high halves | gone |
| one channel lost about 10 mV between slot and integration | the shared slot node, left on a plate while the others integrated, moved charge between channels | h2r in every channel's select | gone |
| the slot charge grew by about 15 % through the sequence | the sink followed the lone island node while it drifted | the sink's gate sampled during the transfer and held | slots equal within 0.5 % |
| integration charge differed by up to 4 % between channels | likely the threshold of each window's nmos, set by its own head, which sits at 0 V while the channel rests and near 0.2 V while it integrates | a common-gate pmos under the nmos | within 1 % |
| integration charge grew through the period | likely vrefb rising under the charging current, with plate a following it | 20 pF on vrefb, smaller head devices | reduced, not gone |
| plate b about 15 mV from g when sg fell (seen in the eqcheck rework) | the switch onto g, one fin at 0.35 V, was too resistive for 200 fF | g at 0.15 V with four-fin nmos switches and a half-size dummy, so the integrators became a pmos pair with a second stage | update gain up about 1.4 times at tt |
| the integrators rang between transfers | the second stage had no compensation with g lightly loaded | a Miller capacitor with a nulling resistor | gone |

## 3 Figures

eqcheck was reworked for rxdll_eq (cases for one rising edge late and early by 5 ps, the gear, a stepped trim pair, five seeds of 20 mV sigma on the equaliser's devices, and the trim slope from the line deck in the same command). Its figures at revision ebb9ea4 (`signoff sim signoff/rxdll.toml eqcheck --corner CORNER`, schematic) are given in the next table, with the row each one is held to.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Row |
|---|---:|---:|---:|---|
| trim_long_mv, trim_short_mv | 3.016, -2.956 | 0.701, -0.724 | 6.311, -6.590 | at least 1, at most -1 |
| early_long_mv, early_short_mv | 3.002, -3.166 | 0.731, -0.721 | 6.016, -6.384 | at least 1, at most -1 |
| update_mv_per_ps (tracking, gear) | 0.607, 1.056 | 0.144, 0.255 | 1.265, 2.303 | |
| trim_slope_ps_per_mv | 0.232 | 0.200 | 0.292 | |
| loop_gain_tracking | 0.141 | 0.029 | 0.369 | 0.30 to 0.50 a frame |
| loop_gain_gear | 0.245 | 0.051 | 0.672 | 0.45 to 0.67 a frame |
| zero_worst_ps | 2.05 | 2.00 | 2.78 | at most 0.3 |
| offset_worst_ps | 45.2 | 93.9 | 23.4 | at most 0.75 |
| cm_update_ps | -6.86 | -17.5 | -3.09 | -0.4 to 0.4 |
| pull_per_update | 0.0080 | 0.082 | 0.0015 | at most 0.01 |
| cm_rest_mv | -64.9 | -122.7 | no fit | -10 to 10 |
| window_periods | 2.011 | 2.017 | 2.008 | 1.95 to 2.05 |
| phi1_lag_min_ps, phi1_lag_max_ps | 24.5, 30.0 | 33.4, 41.9 | 18.5, 22.3 | 10 to 42 |

The equaliser bench was built for rxdll_eq (the line and its phase buffers with vctrl held at the lock point, 1 fF on s2p, 50.5 % input duty, two transfers under preset, four frames in the gear and four in tracking, 954 transistors). At revision ebb9ea4 and tt it gave untrimmed_ps 7.40 and residual_ps 4.64 with no settling, the mean trim 126 mV below vdd/2 and a spread of 69 mV (449 CPU s). On the earlier revision acef1d4, before the fixes of section 2, it gave 5.90 to 5.65 ps at tt, 7.13 to 7.33 ps at ss and 8.39 to 8.24 ps at ff with 1x wire, and settled only at ff with 2x wire (3.28 ps in 23 cycles).

A variant (revision 88094bd) then widened the common-gate pmos to six instances so that the charging source keeps its headroom, switched the slot window at the sink's source instead of in series under plate a, widened the switches onto the island and the integrators, and split the integrators' mirror into four instances. Its eqcheck figures at tt and ss (schematic) are given in the next table.

| Figure | tt_0p70v_25c | ss_0p665v_125c | Row |
|---|---:|---:|---|
| trim_long_mv, trim_short_mv | 4.197, -4.136 | 1.783, -1.805 | at least 1, at most -1 |
| early_long_mv, early_short_mv | 4.178, -4.437 | 1.768, -1.856 | at least 1, at most -1 |
| update_mv_per_ps (tracking, gear) | 0.847, 1.435 | 0.361, 0.645 | |
| loop_gain_tracking, loop_gain_gear | 0.196, 0.333 | 0.072, 0.129 | 0.30 to 0.50, 0.45 to 0.67 |
| zero_worst_ps | 3.08 | 2.23 | at most 0.3 |
| offset_worst_ps | 41.4 | 43.5 | at most 0.75 |
| cm_update_ps | -2.47 | -3.33 | -0.4 to 0.4 |
| pull_per_update | 0.0049 | 0.023 | at most 0.01 |
| cm_rest_mv | -35.0 | -17.3 | -10 to 10 |

The update at ss rose 2.5 times and the tt to ss spread fell from 4.2:1 to 2.3:1, and the single-edge rows now hold at ss. The offset case and the zero point did not improve.

## 4 Causes left

- **Gain.** The update per picosecond spreads 8.8:1 from ss to ff and the loop gain 12.7:1, against 1.5:1. The charging current is the same at every corner, so the update should be too. At tt an integration put about 0.76 of the expected charge on Cq in the trial decks, and the update moved about 0.55 of that charge onto Ct. The charging source sits in triode under the window stack (source, pmos, nmos, common-gate pmos and enable, see the offset below), so the stack rather than the bias sets the current, and it has the least headroom at ss, at 0.665 V and 125 C. The transfer also carries most of each frame into the next.
- **Offset.** With mismatch on the equaliser's devices the trims walk by tens of mV a frame, against the fraction of a picosecond that the plates' parasitic capacitance should leave. Seed 4 at tt was rerun on revision ebb9ea4 with its offsets kept on one device group at a time (trial decks built with the bench's own offsets.table and offsets.apply, outside the bench, frames 3 to 7). The worst update per frame less the mean of the eight is given in the next table, against 1.6 mV with no offsets and 52.2 mV with all 557 devices drawn.

  | Offsets kept on | worst frame (mV) |
  |---|---:|
  | the averagers | 28.8 |
  | their first-stage pair, nmos mirror, second stage, tail and preset | 19.1, 29.2, 11.0, 18.2 |
  | their common-mode pull | 1.6 |
  | the dvvc windows (Nstop, Nstart, Ncg) | 4.1 |
  | every other dvvc group, the clock generator, the sink and the taps | 1.2 to 2.9 |

  So the integrators' offset is not cancelled, for three reasons seen in the waveforms. First, plate a carries the offset as a level, as designed, but neither current is set by a saturated source: in the r1 window ichg sat at 0.61 to 0.63 V, leaving the charging source 73 to 86 mV, and the slot sink sat near the edge of saturation under three series switches. A +40 mV threshold shift on one mirror device left plate a 35 mV low, and that channel then took 14 % more charge in each integration and gave back 7 % less in each slot, about 0.5 ps a frame for each mV of offset at g. Second, the transfer settles with a time constant of about 1.3 ns against a 0.97 ns sg, so 70 to 80 % of each frame's error is carried into the next. Third, the first transfer after the start moves a trim by about 3.6 times its integrator's offset, which rails some trims, and a railed integrator has no virtual ground.
- **Zero point.** With no mismatch and equal intervals the trims still move apart by up to 2 ps equivalent a frame (zero_worst_ps). In the trial decks the integration and slot charges of the eight channels differed by up to about 1 %, and where that comes from was not isolated.
- **Common mode.** In the trial decks the first transfers kicked the eight trims together by up to 145 mV, and the equaliser bench ended with the mean trim 126 mV below vdd/2. The pull, sized for at most 0.1 a frame, takes hundreds of cycles to return them.

## 5 Next attempt

The variant of 88094bd took the slot window off the sink's stack and widened the common-gate foot, which raised the gain but left the offset, because a 0.7 V supply leaves too little headroom to make the injected charge independent of a plate level that moves by tens of millivolts. The next attempt must therefore keep the plates at levels that do not depend on the integrators' offset, by cancelling the offset inside each integrator (auto-zero on its own input capacitor) rather than on plate a, or else take the window and enable devices out of the charging source's series path. It must also finish the transfer within sg (a wider switch onto the island, more first-stage gm or a longer sg), start the trims and plates from the transfer state under preset so that the release kicks nothing, and give the calibration gear its window without the runt that opens it right after each transfer (the gear's window is u low with h2 low, and h2 rises a flip-flop's delay after u falls). The rxdll top level, the loop, start, mismatch and model benches, and rxdll_ctrl's gear were not moved to the frame equaliser in this attempt.
