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
       edges of every band) and row bandwidth of the loop run at every
       corner. Rows model_bandwidth_low and model_bandwidth_high are not yet
       covered (model not built).
   * - DR-2
     - Comparing each interval with its ring neighbours spreads the
       equaliser's modes over 9:1, and a common trim error walks every
       trim to a rail.
     - high
     - Each interval is compared with the mean of all eight, and a slow
       common-mode path pulls the mean trim to mid-range.
     - Rows eq_long_interval, eq_short_interval and eq_common_mode of the
       eqcheck bench (open loop). The equaliser bench and the 20 us model
       case at 125 C are not yet covered.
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
     - Not yet covered (logic and model not built).
   * - DR-6
     - Band steps on a one-sided pump fired during acquisition and in
       lock.
     - high
     - vctrl_window drives band steps before lock only.
     - The window comparators' thresholds are checked in the pump bench.
       The logic bench cases are not yet covered.
   * - DR-7
     - Standby gated the input buffer, which also fed the divider, so
       clk_div stopped and the wake request was never seen.
     - high
     - ref_div and div4 never stop, and standby gates only the line and
       detector paths through a latch clocked by ckp.
     - Rows clkdiv_standby and clock_runts of the clocks bench.
   * - DR-8
     - A detector enabled between the reference edge and P4's edge pairs
       P4 with the next reference edge and locks at 3T/2.
     - high
     - The line and the detector are ungated on a ckp edge, and the
       detector is cleared with every preset.
     - Row first_pair of the clocks bench (the first ref_pd edge follows
       the first ref_p edge by T/2 at eight release times) and row
       first_correction of the start bench (the closed loop released at
       eight phases of ckp, sign of the first vctrl step).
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
     - The averager's preset is used by every equaliser and loop run. The
       cold-start case with the trims at either end is not yet covered
       (model not built).
   * - R2-2
     - Standby keeps clocking the equaliser while the phases stand still,
       so the trims are driven to their ends, and relock is declared
       before the spacing has recovered.
     - medium
     - eq_clockgen holds every phase low while its enable is low, so the
       trims are isolated in standby. Trim droop joins vctrl droop in the
       longest standby, and relock ends only with every interval within
       3 ps.
     - Not yet covered (logic and model not built).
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
