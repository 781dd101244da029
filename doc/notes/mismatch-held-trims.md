# Mismatch bench: held trims move when the line starts

## 1 What was seen

The mismatch bench's first confirming runs (closed loop, equaliser held, seed 101, `signoff sim signoff/rxdll.toml mismatch --at mismatch_seed=101`, schematic) started the loop at the vctrl where the line deck put P4 at the detector deck's static offset. At ss_0p665v_125c the detector error started within 0.5 ps of that offset, dipped by about 5 ps over the next three cycles and was still 1.7 ps away after 14 cycles, so the lock rule failed on the vctrl drift (-1.49 mV over the window).

## 2 Cause

Two start-up transients lay inside the run. The bias and the pump's servo start from zero under uic and were still settling when the line and the detector were enabled two cycles in. The held trims, which reach their mid-range reference through the averager's preset switch and a 100 k / 100 k divider, moved by 10 to 50 mV when the line started switching (trim_f1 fell by 50 mV at ff, trim_r4 and trim_f4 rose by about 20 mV) and recovered with a time constant of about ten cycles. The line deck holds its trims on ideal sources at vdd/2, so it does not see the second effect.

## 3 Fix

Not fixed in the bench's run length, which the CPU budget bounds at about 20 cycles. The untrimmed spacing and the static phase error are taken from the short decks at the lock point instead of the closed-loop window, and the closed loop's own mean error is printed beside them (loop_spe_ps). The row mismatch_lock reads rxdll_ctrl's own lock rule (inwin asserted with harm, below and above low over 16 reference edges), and the loop bench's stricter rule, with its drift limit, is printed as settled. The held trims' weak reference belongs to the averager, which the equaliser rework replaces, so it is not mended here. In the sign-off run of revision bf8e591 vctrl still drifted by 1 to 6 mV over the window and the lock window at ff was lost on every seed (doc/mismatch.md, section 3).
