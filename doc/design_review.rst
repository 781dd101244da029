.. ------------------------------------------------------------------
.. design_review.rst  Plan review findings and their coverage
.. ------------------------------------------------------------------

=====================
1  Plan review record
=====================

The plan was reviewed before design work by reviewers who had no part in
it and were given only the requirements and the plan. Each finding below
was shown with a failing case. A second reading of the plan added the
cases R2-1 to R2-4, which were found on paper and not simulated at the
time. The table gives the case, its severity, the fix and the test or run
that covers it. A finding marked *not yet covered* has no test or run in
the project yet and stands on the pending list (signoff/pending).

1.1  Findings
=============

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A control window defined by line gain lets gm/I of the starving
       device vary over 2:1, so the loop bandwidth leaves 20 to 50 MHz at
       the fast and slow corners.
     - high
     - The window is defined by gm/I at the lock point, held within
       1.45:1, with Icp = 200 uA and C = 2 pF.
     - Row kv_spread of the tune bench (the line's gain at both window
       edges of every band), row bandwidth of the loop run at every
       corner, and rows model_bandwidth_low and model_bandwidth_high of
       the model bench (phase steps at both window edges at 1.6, 2.0 and
       2.4 GHz). model_bandwidth_low is missed at ss and stands on the
       pending list.
   * - DR-2
     - Comparing each interval with its ring neighbours spreads the
       equaliser's modes over 9:1, and a common trim error walks every
       trim to a rail.
     - high
     - Each interval is compared with the mean of all eight, and a slow
       common-mode path pulls the mean trim to mid-range.
     - Rows eq_long_interval, eq_short_interval and eq_common_mode of the
       eqcheck bench (open loop), and the model bench's 20 us case at ss
       and 125 C with the trims' range asserted. The closed-loop
       equaliser bench is not built.
   * - DR-3
     - 20 mV on one starving device moves an edge by about 5 ps, and stage
       1's trims saturate in about one seed in four.
     - high
     - Starving devices, pump sources and mirrors and steering-gate inputs
       are four repeated instances each. Trims reach +/- 25 ps.
     - Not yet covered (mismatch bench not built).
   * - DR-4
     - Reset overlap of about 84 ps at ss with 5 % pump mismatch and the
       pump's switching charge give 8.2 to 12.2 ps of static phase error.
     - high
     - A servo holds up and down within 1 %, net switching charge under
       0.1 fC, Icp and C doubled.
     - Rows pump_match and pump_qnet of the pump bench. Row
       static_phase_error of the loop run at ss.
   * - DR-5
     - At ff and 1.6 GHz every band reads early at vmid, so the search
       raised cal_fail from 1.6 to 1.8 GHz.
     - high
     - With no late band the search keeps the slowest band and releases
       vctrl.
     - The logic bench's cases range_low and range_high (cal_fail) and
       cold_1g6, and the model bench's cold lock at ff, 1.6 GHz and 50.5 %
       duty (row cold_lock).
   * - DR-6
     - Band steps on a one-sided pump fired during acquisition and in
       lock.
     - high
     - vctrl_window drives band steps before lock only.
     - Row pump_window_flags of the pump bench, and the logic bench's
       cases band_step (one step before lock), drift (loss of lock and
       relock) and the cold cases (no step), with the model's assertion
       that the band never steps in lock.
   * - DR-7
     - Standby gated the input buffer, which also fed the divider, so
       clk_div stopped and the wake request was never seen.
     - high
     - ref_div and div4 never stop, and standby gates only the line and
       detector paths through a latch clocked by ckp.
     - Rows clkdiv_standby and clock_runts of the clocks bench, and the
       logic bench's standby case (clk_div keeps running, relock after
       wake).
   * - DR-8
     - A detector enabled between the reference edge and P4's edge pairs
       P4 with the next reference edge and locks at 3T/2.
     - high
     - The line and the detector are ungated on a ckp edge, and the
       detector is cleared with every preset.
     - Row first_pair of the clocks bench (the first ref_pd edge follows
       the first ref_p edge by T/2 at eight release times) and row
       first_correction of the start bench (the closed loop released at
       eight phases of ckp, sign and size of the first vctrl step), and
       row model_start of the model bench (eight release phases at 1.6
       and 2.4 GHz).
   * - DR-9
     - The loop deck with about 800 transistors needs 29 minutes for 300
       cycles, over a bench's 30-minute limit.
     - high
     - Every bench prints its transistor count, and the loop deck stays
       under about 750 transistors and 200 cycles.
     - The transistors and cpu_s figures of every bench.
   * - R2-1
     - Empty trim capacitors at power-up put every trim at one end, so the
       search picks a band that loses lock as the trims recentre.
     - medium
     - The averager has a preset that holds every trim at mid-range
       during reset, band search and every restart.
     - The averager's preset is used by every equaliser and loop run, and
       the logic presets the trims at every restart of the search. The
       model's cold starts with every trim at the bottom or the top of its
       range, at 1.6, 2.0 and 2.4 GHz, count in row cold_lock.
   * - R2-2
     - Standby keeps clocking the equaliser while the phases stand still,
       so the trims are driven to their ends, and relock is declared
       before the spacing has recovered.
     - medium
     - eq_clockgen holds every phase low while its enable is low, so the
       trims are isolated in standby. Trim droop joins vctrl droop in the
       longest standby, and relock ends only with every interval within
       3 ps.
     - The logic drops eq_en before en_line (model assertion in every
       logic case), and the model's relock case after 10 us of standby
       (row relock), with the trims' droop and pull fitted from transistor
       runs of the standby deck and relock ended only with every interval
       within 3 ps. Row relock is met at every corner since the fix of
       DR-27.
   * - R2-3
     - A 28 mV comparator offset on vctrl_window rejects lock points that
       the range and overlap rows accept.
     - medium
     - The comparators' input devices are repeated instances, and range
       and overlap must hold inside the window narrowed by three sigma of
       offset.
     - Not yet covered (the narrowed-window rows need the mismatch run).
   * - R2-4
     - Every phase is late by the input buffer and the phase buffer, so
       P(k) does not arrive at k T/8 after ckp as the port table says.
     - medium
     - P(k) is defined as k T/8 plus a common insertion delay from ckp,
       which is measured at every corner and given in the datasheet.
     - Figure insertion_ps of the loop run at every corner (28.6 to 53.8
       ps), stated in the datasheet's port table.

1.2  Findings of the first loop's review
========================================

The first closed loop was reviewed after it locked at all three corners.
Every netlist and bench was read, short decks were run on single blocks,
and the sign-off run's figures were compared. The findings and their
coverage are listed in the following table, in the same form as section
1.1.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - Each dvvc started its interval on the falling edge of the
       complementary phase, so a skew between P(k-1) rising and P(k+3)
       falling was invisible and one 20 mV starver offset was left
       uncorrected.
     - high
     - Not fixed in the IP. A rework that steers each interval by one
       nmos switch gated by P(k-1) and not P(k) met single-edge cases in
       both directions at every corner open loop, but the averagers built
       around it kept the closed loop out of lock at ss and ff, and at
       every corner in the third attempt
       (doc/notes/equaliser-closed-loop.md).
     - Not yet covered. The pending row equaliser_rework stands for it.
   * - DR-11
     - The averager's pmos pair left 0.1 to 0.2 V across its output
       device, so its DC gain into the trim fell to 0.8 to 3.5 at ss.
     - high
     - Not fixed in the IP. A cascoded averager reached a DC gain of 35
       to 747 open loop, and belongs to the same rework.
     - Not yet covered (equaliser_rework on the pending list).
   * - DR-12
     - The equaliser's loop gain spread 32:1 over the corners, so it
       settled in 840 to 1448 cycles at ss and nearly rang at ff.
     - high
     - Not fixed after three attempts. The second design still spread
       6.6:1 (loop gain 0.28 tt, 0.11 ss, 0.75 ff). The third, a
       charge-balance averager with a mean-bus servo, reached a loop gain
       of 0.40 and a settling of 48 cycles at tt, but its common mode
       dipped at every update and rang at ff, so the closed loop lost
       lock at every corner (doc/notes/equaliser-gain-spread.md). The
       keeper of DR-23 restored the full window at ss, which raised the
       update there from 0.118 to 0.285 mV per ps of interval error
       (eqcheck at revision 77ab833). With the IP's phase edges of DR-18
       (revision 8234fc7) the loop gain at a trim slope of 0.24 ps/mV is
       0.28 at tt, 0.051 at ss and 0.87 at ff, a spread of 17:1, and the
       equaliser settles in about 464 cycles at ss.
     - Rows eq_long_interval and eq_short_interval. eq_short_interval was
       met at every corner at revision 77ab833 with ideal bench phases
       (-1.08 mV at ss) and is missed at ss with the IP's phases
       (-0.85 mV), so it stands on the pending list. The spread and the
       60-cycle settling stand there under equaliser_rework.
   * - DR-13
     - Stopping the line during phi1 left dvvc1 integrating the bus
       current, and every later update moved the trims by up to 100 mV.
     - high
     - The logic drops eq_en 4 clk_div cycles before en_line, so the
       equaliser's clock stops before the line does. The valid flag in
       eq_clockgen that discards a cut window belongs to the rework and
       is not in the IP.
     - The logic bench's standby case with the model's assertion that
       en_line never falls with eq_en high. The transistor stop case is
       not yet covered.
   * - DR-14
     - The loop's bandwidth was fitted while the trims drifted and the
       equaliser made its first updates, and it sat at 49.0 MHz at tt and
       65.4 MHz at ff.
     - high
     - The equaliser is held in its preset while the decay is fitted, and
       the filter capacitor is 2.35 pF, set between the model's slowest
       case at ss (at most 2.4 pF) and the ff loop run (at least 2.31 pF).
       A pump current that tracks the line's gain is not built, so the
       margin at the low end was 1.7 % in the sign-off run of 8c57b3d and 3.1 % in that of 607036a.
     - Row bandwidth of the loop run and rows model_bandwidth_low and
       model_bandwidth_high of the model bench at every corner, and row
       model_agreement, which compares the loop run's held decay with the
       model's on the same release.
   * - DR-15
     - The equaliser's updates kicked the phases at ff (1.68 ps of
       deterministic jitter).
     - medium
     - The loop centring of DR-14, with the equaliser held during the
       decay.
     - Row deterministic_jitter of the loop run at every corner, and the
       loop at 1.6 and 2.4 GHz at tt (make loop-range, outside CI, 0.896
       and 0.602 ps at revision 34ff1b0).
   * - DR-16
     - The tune bench's stage 4 drove one buffer input where the IP's
       drives three, ref_fb carried less gate load than P4, and P0 more
       than the other phases.
     - medium
     - The tune bench loads stage 4 as the IP does, and every phase and
       ref_fb is padded to the same gate load.
     - The unit test test_phase_loads_equal (gate area on P0 to P7 and
       ref_fb) and the tune rows.
   * - DR-17
     - The loop run started the trims off their preset, because nodes
       that the preset switch shares charge with had no initial
       condition.
     - medium
     - Every such node has its own initial condition in the loop deck
       (the trims, the averager's half nodes and the parked states of
       eq_clockgen), and a run whose log reports an initial condition on
       a missing node fails.
     - The loop run at every corner.
   * - DR-18
     - eqcheck's clk_div was an ideal pulse and its phases had no lane
       load.
     - medium
     - eqcheck drives each phase through the IP's phase buffer into the
       IP's gate load (16 fins a phase with the dvvc and eq_clockgen
       inputs) and the loop bench's lane load, and clk_div through a
       two-inverter driver. With these edges the update at ss fell from
       0.285 to 0.213 mV per ps and eq_short_interval is missed there
       again (-0.85 mV, revision 8234fc7).
     - Every eqcheck row at every corner, and the model's equaliser
       parameters, which the model bench fits from the same deck.
   * - DR-19
     - The detector's reset overlap was checked only at +/-20 ps.
     - low
     - Pump-bench points at +/-2 ps.
     - Row detector_small_offset (gain at +/-2 ps against +/-20 ps) at
       every corner.
   * - DR-20
     - A phi1 edge can meet a dvvc latch closing at some frequency inside
       1.6 to 2.4 GHz at ss.
     - low
     - The IP's delay from P0 rising to a phi1 edge is 24.1 to 30.1 ps
       at tt, 32.8 to 41.9 ps at ss and 18.2 to 22.4 ps at ff (sign-off
       run of 607036a, with the IP's phase loads), and 18.9 to 41.0 ps
       at the crossings, inside 10 to 42 ps but only 0.13 ps inside at
       ss. The sweep over 1.6 to 2.4 GHz is not built.
     - Rows eq_phi1_lag_short (at least 10 ps) and eq_phi1_lag_long (at
       most 42 ps) of eqcheck at every corner; the sweep stands under
       equaliser_rework on the pending list.
   * - DR-21
     - The loop run's spacing without mismatch was 2.25 ps at tt and
       4.17 ps at ss.
     - high
     - The equaliser repairs of DR-10 to DR-13, which are not in the IP.
     - Row loop_spacing (at most 1.0 ps) at every corner. It is missed
       and stands on the pending list.
   * - DR-22
     - The whole sign-off run took 146 CPU minutes with half of the
       benches, and the ff loop run 1900 CPU s.
     - high
     - Every bench, corner and fault rerun is priced in one table, and
       the start bench releases from a saved state.
     - doc/cpu_budget.md and the cpu_s figure of every bench.
   * - DR-23
     - ub in eq_clockgen's latch drooped at 125 C and halved the
       equaliser's window at ss.
     - high
     - A weak keeper on ub (gate u) holds the latch through the clk_div
       high half. The window is 2.015, 2.023 and 2.011 periods at tt, ss
       and ff, and 2.011 to 2.023 at the four crossings (revision
       77ab833).
     - Rows eq_window_short (at least 1.95 periods) and eq_window_long
       (at most 2.05) of eqcheck at every corner.
   * - DR-24
     - The lock rule accepted P4 pinned 20 ps late, and the ss figures
       were taken on a drifting loop.
     - medium
     - locked also needs the mean error within 8 ps, inwin high, harm,
       below and above low, every interval within T/32 and a vctrl drift
       under 1 mV over the window.
     - Rows lock, lock_tt and loop_vctrl_drift of the loop run.
   * - DR-25
     - Printed figures carried no row, some were constants, and bench
       arithmetic was untested.
     - medium
     - Rows for the window flags, the monitor flags and the divider's
       period and duty, simulated figures only, and the arithmetic of the
       benches in tested measurement functions (benches/measure.py and
       benches/modelfit.py). eqcheck still scales its loop gains by
       typed-in sensitivities.
     - Rows pump_window_flags, monitor_flags, clkdiv_period and
       clkdiv_duty, and the unit tests (swapping the loop's two edge
       lists fails a test).
   * - DR-26
     - The duty mode (r1 = -f1) had twice the equaliser's gain of the
       other six modes.
     - medium
     - Not fixed in the IP. A second 100 fF on trim_r1 and trim_f1
       halved stage 1's update gain in the rework.
     - Not yet covered (equaliser_rework on the pending list).
   * - DR-27
     - Over 10 us of standby the two trims of each averager pull together
       through the mirrors' floating return and rise towards 0.6 V at
       125 C (473 mV at ss), so relock with every interval within 3 ps
       took 1399 cycles at ss (sign-off run of 8c57b3d).
     - high
     - Each transconductor reaches its trim through a transmission gate
       on phi2, and with eq_en low its output is held at mid-range, so
       the off gate sits well below threshold. Over 10 us at ss a trim
       moves by under 1 mV near mid-range and 8 to 14 mV at 0.2 and 0.8
       of vdd, and the two trims of an averager no longer pull together.
     - Row relock of the model bench, fed by the standby deck's transistor
       runs: 86 cycles at every corner at revision 77ab833
       (doc/notes/model-standby-trim-droop.md).

1.3  Findings at the corner crossings
=====================================

The shortest bench of each block was run at the four crossings of
doc/crossings.md (tune, pump and clocks at revision 4e1e26d, eqcheck at
revisions 432971d, 77ab833, 97ae8aa and 607036a). The phi1 window of one
period at the 125 C crossings is mended under DR-23. The trims'
common-mode rest at ss_0p665v_m40c and ff_0p665v_125c (+12.4 and
-10.03 mV at 97ae8aa) belongs to the equaliser rework of DR-12. The other findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-28
     - At ss_0p665v_m40c ngspice found no operating point for the pump
       bench at about one vctrl value in ten, so no pump figure existed
       there.
     - medium
     - The pump bench starts every operating point from a nodeset on the
       bias nodes, taken from its first deck's solution.
     - Rows pump_match_ss_cold and pump_qnet_ss_cold (the slow corner at
       -40 C).
   * - DR-29
     - The pump's net charge is -0.123 fC a cycle at ff_0p665v_125c, and
       it spans 0.215 fC over the corners and crossings, wider than the
       row's whole range, because the two steering switches break on
       devices of opposite type.
     - medium
     - Not fixed. The breaks must track each other (one device type, or
       dummy switches).
     - make crossings, outside CI; corner_crossings on the pending list.
   * - DR-30
     - The line's gain spreads 2.45:1 over the window at ss_0p665v_m40c,
       because the starving devices run in weak inversion at -40 C.
     - medium
     - Not fixed. It needs a higher window or a larger floor share, which
       moves the tune rows at every locked corner.
     - make crossings, outside CI; corner_crossings on the pending list.

1.4  Findings of the mismatch review
====================================

The second review read the logic, the model, the benches and the netlists
after the corners were closed, reran the sign-off, and ran short decks of
its own with a 20 mV sigma threshold offset on every transistor. Its
findings continue the numbering at DR-31. Those that belong to the line,
the main loop and the mismatch bench are listed in the following table.
The equaliser's findings (DR-33 to DR-36, DR-42 and DR-43) join DR-10 to
DR-13 and DR-26 under equaliser_rework on the pending list, and the
logic's and the model's (DR-37, DR-38) are not yet covered. A first
attempt at their fix, the frame equaliser of revision ebb9ea4, times each
interval between its two rising edges through the same devices in all
eight channels (DR-34), moves the trims by a charge balance onto
integrators whose offset plate a carries from one transfer to the next
(DR-33, DR-35), removes the mean through a shared island so that the
corrections sum to zero (DR-43) and has a calibration gear (DR-42). It
met the single-edge rows and the trim pull at tt but missed the gain, the
offset and the common-mode rows in its reworked eqcheck, and it is not in
the IP (doc/notes/equaliser-frame-attempt-1.md).

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - The line was five times more sensitive to mismatch than the plan's
       budget: 13.6 ps sigma of untrimmed interval error from the stage's
       devices at tt, with the replica path, the starvers and the
       switching devices each near 4 to 5 ps.
     - high
     - Not in the IP. A line rebuilt from one-fin instances written m=N,
       with a full-copy replica mirrored 1:1 and three times the stage
       current, met the budget (2.64, 2.08 and 2.72 ps sigma at tt, ss
       and ff, line alone). The first attempt missed bandwidth and
       model_agreement at tt. The second, with a 2.1 pF filter and the
       tt preset in the band that the search picks, met every loop row
       alone (2.31, 2.04 and 2.71 ps sigma), but its model agreement at
       ff sits at the limit and missed with the rebuilt pump (23.67 %),
       so the IP keeps the first line (revision c0584d5 holds the
       rebuilt one, doc/notes/vcdl_stage-loop-bandwidth.md). The m=N
       rule was checked on it at every corner on the same draw
       (doc/mismatch.md, section 4).
     - Row mismatch_untrimmed_sigma of the mismatch bench at every corner,
       missed and on the pending list; `make mismatch-budget` (outside
       CI) and doc/mismatch_budget.md.
   * - DR-32
     - Under mismatch the closed loop sat 25.7 ps off at tt, out of the
       monitor's lock window, because the pump's up and down currents
       rest on single-instance replica and servo devices.
     - high
     - A pump and detector of repeated single-fin instances, with a
       steering drive of equal last stages on all four switch gates, give
       1.22, 1.57 and 1.15 ps sigma of static phase error over ten seeds
       at tt, ss and ff, and the pump bench meets pump_qnet_ss_cold with
       them (+0.024 fC). The first attempt missed that row
       (doc/notes/charge_pump-qnet-ss-cold.md).
     - The detector deck's static phase error in the mismatch bench (row
       mismatch_static_phase_error, -2.0 to +4.3 ps over seeds 101 to
       105) and the lock by rxdll_ctrl's rule on every seed (row
       mismatch_lock), both met at every corner in the sign-off run of
       revision 65f26cb; `make mismatch-loop-budget` and
       doc/mismatch_budget_loop.md.
   * - DR-39
     - Each window comparator had about 11.7 mV sigma at ss against 26 mV
       of vctrl between bands 0 and 1, and the model and the loop were
       never run at ss_0p665v_m40c.
     - medium
     - Each comparator input is 128 one-fin instances and each load 64
       long ones, and a second stage that copies a load side makes each
       trip within 0.12 mV of its divider level. The pair is 4.3 to 4.4
       mV sigma over seeds 1 to 20, and the bands keep 11.7 % of overlap
       at ss inside the window narrowed by the trips and three sigma of
       each comparator (doc/notes/vctrl_window-trip-inside.md). The loop
       and model benches at ss_0p665v_m40c ran and failed without
       figures, so that crossing stays open.
     - The window bench's rows window_pair_sigma, window_range_low,
       window_range_high and window_band_overlap at every corner;
       corner_crossings on the pending list.
   * - DR-40
     - The sign-off run took 213 CPU minutes with the mismatch, equaliser
       and flow benches missing.
     - high
     - One sampler_load stands for a lane's four samplers (m=4), the loop
       deck solves with KLU, the doubled-wire tune runs make no trim run,
       and the pump fault is caught by a slow-corner row of its own
       (model_bandwidth_low_ss), so it reruns one model run.
     - doc/cpu_budget.md and the cpu_s of every bench: 158 CPU minutes
       with the mismatch bench in the sign-off run of revision bf8e591.
   * - DR-41
     - A closed-loop mismatch run long enough to settle costs 18 to 27
       CPU minutes a seed, so five seeds at three corners would pass the
       budget.
     - high
     - The static phase error comes from the detector deck, the lock
       point and the untrimmed intervals from the line deck, and the
       closed loop runs 43 reference cycles from that state, 24 of them
       settling before the 16-cycle lock window.
     - The mismatch bench's cpu_s in the sign-off run of revision
       65f26cb: 82 to 126 CPU s a seed, 25.1 CPU minutes for the fifteen
       runs, on a machine about four times faster than that of the run of
       bf8e591 (doc/cpu_budget.md).
   * - DR-44
     - With 5.3 ps systematic and 4 ps sigma of static phase error, a
       part at +1.7 sigma leaves a 12 ps lock window at ss.
     - medium
     - With the rebuilt pump the lock window holds the systematic error
       and three sigma of the static error and of the samplers' offset
       with 3.04, 3.13 and 1.28 ps to spare at tt, ss and ff
       (doc/mismatch_budget_loop.md, section 4, run D).
     - Row mismatch_lock on every seed, met at every corner in the
       sign-off run of revision 65f26cb (15 of 15 seeds).
   * - DR-45
     - One seed with m=N devices and one with them expanded are different
       draws, so comparing them cannot find the error of the first-order
       rule.
     - medium
     - An m=N device gets the mean of the offsets that its N expanded
       instances draw (offsets.expanded_mean_table), and the expanded
       deck draws those instances' own.
     - `make mismatch-expand` (outside CI), run at every corner on the
       rebuilt line of revision c0584d5, since the line in the IP has no
       m=N device that sets an edge: the seed-to-seed part agrees within
       0.3 ps sigma at every corner, and the m=N deck is slower over the
       line by the same amount in every seed, up to 2.45 ps on one
       interval at ff (doc/mismatch.md, section 4).

1.5  Findings of the mismatch rebuild review
============================================

Two readers went through the netlists, benches and documents after the
mismatch bench and the rebuilt pump landed (revision baa09a1), and one ran
the rebuilt line of revision c0584d5 on that tree. Their findings on the
loop comparison, the model's capacitance and the mismatch bench are listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-46
     - The loop bandwidth came from the median of successive step ratios,
       which alternate between about 0.85 and 0.89 at ff, so the median
       gave 23.67 % of model_agreement where a fit of the same traces
       gives 14.7 %.
     - high
     - measure.step_decay fits final + step a^n by least squares over
       the whole held record, the first cycle left out, on the transistor
       and the model traces alike, and the equaliser is held for 32
       cycles at every corner (revision ebb8083).
     - Unit tests in tests/test_measure.py and tests/test_loop.py (an
       alternating ripple in both phases, swapped traces, a one-cycle
       misalignment, short and garbled traces); rows bandwidth,
       model_agreement, model_bandwidth_low and model_bandwidth_high.
   * - DR-47
     - The model's filter capacitance was measured without the line's
       gate load on vctrl (about 0.11 pF), so its Icp/C read 9 % above
       the transistor trace's vctrl slope at ff.
     - high
     - The model's C is the pump deck's figure plus the running line's
       own load, measured on benches/vctrl_load.sp in the same command,
       and the filter is re-centred at 2.05 pF (revisions 3737c2f and
       6bc2134).
     - tests/test_model_cap.py; row model_vctrl_slope of the project's
       own (0.98 to 1.02), met at ss and on the pending list at tt and
       ff, where the smallest errors step vctrl 1.19 to 1.25 times Icp/C
       per ps (doc/notes/model-vctrl-slope-tt-replicas.md).
   * - DR-48
     - The mismatch bench judged lock at the last 16 reference edges of a
       43-cycle run, 4 of the 16 clk_div samples that rxdll_lockdet
       counts.
     - high
     - The confirming run lasts 99 cycles, and mismatch.qualification
       counts inwin with harm, below and above low at clk_div's rising
       edges through the flag synchroniser's two-edge latency, restarting
       on any other sample, until 16 (revision 78179ef).
     - Unit tests in tests/test_mismatch.py; row mismatch_lock on every
       seed, with qualifying_samples and lock_sample printed.
   * - DR-49
     - mismatch_static_phase_error said closed loop and read the
       detector deck with vctrl off the seed's lock point.
     - medium
     - spe_ps is the closed loop's mean detector error over the 64 cycles
       of the qualification, and the detector deck's figure is printed
       as detector_spe_ps.
     - Row mismatch_static_phase_error, whose about names its source.
   * - DR-50
     - With an instance renamed, offsets.table drew nothing and the deck
       ran without mismatch, which passed window_pair_sigma at 1e-17 mV.
     - medium
     - offsets.table and offsets.apply raise SelectionError when a
       selection draws no device, leaves out part of the group that the
       deck holds, or names a path the deck lacks (revision 2435e81).
     - Unit tests in tests/test_offsets.py for a renamed instance, an
       empty group and a partial group. benches/mismatch_budget.py's
       sub-group selections get the empty and renamed checks but not the
       group-size check.

1.6  Findings after the rebuilt line
====================================

The following table lists the defects in the logic and the datasheet
found after the sign-off run of revision 88f5061.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-62
     - run written with band_hold crossed before the held band, so the
       loop started in band 0 and ended in FAIL.
     - high
     - run crosses in the held band's handshake word.
     - Logic bench cases hold_with_run and hold_with_run_fast_bus.
   * - DR-63
     - The datasheet's trim droop held only from 0.2 to 0.8 of vdd, its
       vctrl droop left out the line's gates, and 50 % duty went unsaid.
     - medium
     - Each figure states its condition.
     - Documents only.
