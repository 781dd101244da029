# rxdll_ctrl: restart ahead of the held band

## 1 What was seen

The regs case of the logic bench wrote BAND = 2, set band_hold and then wrote the restart command. The loop was released in band 0 and ended in cal_fail, because band 0 can't hold 2 GHz at tt and a held band allows no window step.

## 2 Cause

The restart toggle crossed into clk_div through a two-flop synchroniser, while the held band and band_hold crossed through the slower toggle handshake. The restart arrived first, so PRESET loaded the search's start band with band_hold still low, and band_hold then arrived in time to skip the search.

## 3 Fix

The restart toggle now crosses in the same handshake word as the held band and band_hold, so a restart is never seen before a band written ahead of it. Only run, standby and eq_allow keep their own synchronisers.
