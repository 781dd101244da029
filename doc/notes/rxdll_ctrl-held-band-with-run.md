# rxdll_ctrl: held band written together with run

## 1 What was seen

From lock at 2.0 GHz with the tt parameter file, CTRL = 0x04 (run low), BAND = 2 and CTRL = 0x0D (run, eq_allow and band_hold) were written one after the other on a 133 MHz cfg_clk. The loop was released in band 0, which can't hold 2 GHz at tt, the first window flag sent the sequencer to FAIL and cal_fail rose. With cfg_clk at 1 GHz and held band 5 at 1.6 GHz the loop ended locked in band 4, the band it had before. Writing band_hold with run low and raising run in a later write worked, and so did a restart command. The logic bench's held-band case used only the restart, so it passed.

## 2 Cause

run crossed into clk_div on its own two-flop synchroniser, while band_hold and the held band crossed in the toggle-handshake word about one cfg_clk cycle later. The step from OFF to PRESET loads band_hold ? band_value : 0 as soon as run arrives, so it loaded band 0. band_hold then arrived before PRESET ended and the search was skipped, so band 0 was released as if it were held. The restart toggle had been moved into the word for the same reason (doc/notes/rxdll_ctrl-restart-order.md), but run had not.

On the fast bus run was low for about 4 ns, less than the 4-cycle drain. The drain saw run high again at its end, went to STANDBY and woke in band 4 without a calibration, so the held band was never loaded.

## 3 Fix

run now crosses in the handshake word together with band_hold, the held band and the restart toggle, and the sequencer reads it from there. Three details keep the rest of the behaviour:

- A run low is held in the word until one word has carried it, so a low shorter than a handshake is not lost.
- The standby synchroniser carries standby or run low. The drain then starts at the wake latency, and a standby is never left ahead of a run low that is still in the word.
- A drain in which run was seen low ends in OFF even if run is high again by its end, so run high always calibrates anew with the band written with it.

The logic bench's cases hold_with_run and hold_with_run_fast_bus write the three words back to back. Both failed on the previous RTL (9 checks together) and pass now, and every other case and the reset test still pass (`signoff sim signoff/rxdll.toml logic --corner tt_0p70v_25c`, failures = 0). A sweep outside CI of the same cases with 0 to 25 cfg_clk cycles between the writes, from lock and from standby, passed every check. tb_model's cold and relock cases at 1.6, 2.0 and 2.4 GHz with the tt, ss and ff parameter files gave the same figures as before the change, among them a relock of 84.8 reference cycles at 1.6 GHz.
