# Mismatch bench: held trims move when the line starts

## 1 What was seen

The mismatch bench's first confirming runs (closed loop, equaliser held, seed 101, `signoff sim signoff/rxdll.toml mismatch --at mismatch_seed=101`, schematic) started the loop at the vctrl where the line deck put P4 at the detector deck's static offset. At ss_0p665v_125c the detector error started within 0.5 ps of that offset, dipped by about 5 ps over the next three cycles and was still 1.7 ps away after 14 cycles, so the lock rule failed on the vctrl drift (-1.49 mV over the window).

## 2 Cause

Two start-up transients lay inside the run. The bias and the pump's servo start from zero under uic and were still settling when the line and the detector were enabled two cycles in. The held trims, which reach their mid-range reference through the averager's preset switch and a 100 k / 100 k divider, moved by 10 to 50 mV when the line started switching (trim_f1 fell by 50 mV at ff, trim_r4 and trim_f4 rose by about 20 mV) and recovered with a time constant of about ten cycles. The line deck holds its trims on ideal sources at vdd/2, so it does not see the second effect.

## 3 Fix

The first fix took the untrimmed spacing and the static phase error from the short decks at the lock point instead of the closed-loop window, and printed the closed loop's own mean error beside them (loop_spe_ps). The row mismatch_lock read the flags at 16 reference edges, taken then for rxdll_ctrl's rule, and the loop bench's stricter rule, with its drift limit, is printed as settled. With one cycle of settling before the 16-cycle window, vctrl still drifted by 1 to 6 mV over the window in the sign-off run of revision bf8e591 and the lock window at ff was lost on every seed (doc/mismatch.md, section 3.4).

The confirming run now settles for 24 reference cycles after the line and the detector are enabled, and then reads the 16-cycle window. On the first design at ff_0p735v_m40c (`signoff sim signoff/rxdll.toml mismatch -j 2 --corner ff_0p735v_m40c --at mismatch_seed=101,103,104,105` on revision 6368ef7 with that one change, schematic) every one of those four seeds held lock by rxdll_ctrl's rule, against none with one cycle, and the closed loop's mean error agreed with the detector deck's static phase error within 0.07 ps for seeds 104 and 105. Seed 102 was left out because its static phase error of -60 ps lies outside the lock window whatever the run length. The run costs 101 to 122 CPU s a seed at ff on this machine, against 52 to 62 s with one cycle. The held trims' weak reference belongs to the averager, which the equaliser rework replaces, so it is not mended here.

Those 16 reference edges are only four of the 16 clk_div samples that rxdll_ctrl needs, and the lock check now follows rxdll_lockdet's count over a 99-cycle run (doc/notes/mismatch-lock-window.md).
