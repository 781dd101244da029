# rxdll_ctrl: wake latency through the register crossing

## 1 Problem

With every control field in one handshake word, as first written, a wake written on a 100 MHz cfg_clk can take about 45 ns to reach clk_div, about 90 reference cycles at 2 GHz. Together with the release, acquisition and 16 cycles of qualification, the relock from the wake write can exceed the specification's 200 reference cycles.

## 2 Cause

A word handshake only loads a new word once the previous one has been acknowledged, so its latency is up to two round trips of two synchronisers in each domain, and the slow cfg_clk dominates.

## 3 Fix

run, standby and eq_allow are independent levels, so each crosses through its own two-flop synchroniser. The wake then reaches the sequencer about one cfg_clk cycle plus three clk_div cycles after the write, and the model gave a relock of 84.8 reference cycles from the end of the write at 1.6 GHz with each of the tt, ss and ff parameter files (tb_model, case relock, 10 us of standby), and 88 at 2 GHz in the logic bench's standby case.
