# Mismatch bench: lock judged on a quarter of rxdll_ctrl's qualification

## 1 What was seen

The row mismatch_lock was judged on the closed loop's flags at its last 16 reference edges, read half a cycle after each edge. rxdll_lockdet counts on clk_div, the reference divided by four, so those 16 edges hold only four of the 16 samples that qualify lock. The verdict depended on where that short window sat: on the first design at ff_0p735v_m40c, none of four seeds held it after one cycle of settling and all four after 24 (doc/notes/mismatch-held-trims.md). The row mismatch_static_phase_error read the detector deck's skew with vctrl at the preset plus 35 mV, not the seed's lock point, although its text said closed loop. At ff seed 101 that figure was 2.329 ps against 1.245 ps in the closed loop (sign-off run of revision 65f26cb).

## 2 Cause

The bench took the loop bench's window of reference cycles for rxdll_ctrl's rule. The flags reach rxdll_lockdet through the two-flop synchroniser u_flag_sync, and the counter qualifies lock after 16 consecutive clk_div samples of inwin, which is 64 reference cycles and two more clk_div edges. The static phase error was taken from the detector deck while the closed loop's short window still held the trims' recovery (doc/notes/mismatch-held-trims.md), and the row's text kept the words closed loop.

## 3 Fix

The confirming run now lasts 99 reference cycles: two before the enable, 24 of settling, and then at least 18 rising clk_div edges. benches/mismatch.py reads every flag at each rising clk_div edge after the settling, counts consecutive samples of inwin high with harm, below and above low as rxdll_lockdet does, and judges only the samples whose count reaches the counter inside the record. locked is 1 when the count reaches 16. spe_ps is now the closed loop's mean detector error over the 64 reference cycles that those 16 samples cover, and the detector deck's figure is printed as detector_spe_ps because it still places P4 for the line search. With the rebuilt line, every seed from 101 to 105 qualified at every corner at the first edge that allows it (lock_sample 18), and the closed loop's static phase error followed the detector deck's within 0.37 ps (doc/mismatch.md, section 3.1).
