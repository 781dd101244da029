# Equaliser rework in the closed loop

## 1 What was tried

The review of the first loop found that the dvvc timed the wrong edges, the averager had little DC gain at ss, stopping the line corrupted the trims and the clock generator's window halved at 125 C (DR-10, DR-11, DR-13, DR-23). A reworked dvvc, averager and eq_clockgen were built and checked open loop in eqcheck (schematic, every corner). Each interval was steered by one nmos switch gated by P(k-1) and not P(k). The averager became a diode-loaded pmos pair with cascoded output mirrors biased from a resistor ladder, stage 1 got twice the trim capacitance, and eq_clockgen got keepers and a valid flag cleared by the latched line enable.

Open loop, the rework met eq_long_interval, eq_short_interval, the single-edge rows in both directions, the averager's DC gain (222 tt, 35 ss, 747 ff against at least 25), the stop row (at most 0.70 mV), the phi1 delay (13.6 to 29.8 ps) and the window (2.006 to 2.011 periods) at every corner. It missed the settling from its open-loop update gains (80 cycles tt, 216 ss, 24 ff against 60), the untouched-trim move at tt and ff (1.35 and 5.52 mV against 1 mV) and the common-mode rest at ss (-22.9 mV against 10 mV). Its loop gain per update was 0.28 tt, 0.11 ss and 0.75 ff, a 6.6:1 spread.

## 2 What was seen in the closed loop

The loop deck with the reworked blocks (1182 transistors, 2.5 pF, the equaliser released after the main loop's decay fit, 95 cycles at tt and ss and 79 at ff) gave the figures in the next table (`signoff run` of that tree, schematic).

| Corner | locked | dj_ps | spacing_ps | vctrl_drift_mv | bw_mhz | spe_ps |
|---|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 1 | 1.797 | 1.452 | -0.600 | 35.12 | -0.088 |
| ss_0p665v_125c | 0 | 1.703 | 2.453 | 1.217 | 27.33 | 0.856 |
| ff_0p735v_m40c | 0 | 2.671 | 0.314 | -0.376 | 45.43 | 0.031 |

At ss the trims were still walking at the end of the run (trim_r4 fell about 0.7 mV every 8 cycles), so vctrl drifted 1.2 mV over the 32-cycle window and the lock rule's drift bound failed. At ff each update stepped P4 by more than 2 ps, so the detector error's spread failed the rule's settled test and the deterministic jitter reached 2.67 ps. The spacing improved at tt and ff (1.45 and 0.31 ps against 2.18 and 1.74 ps with the present equaliser).

A first run of the same tree at tt started the trims 15 to 25 mV below their preset, because the averager's ladder nodes and the decoupled ieq had no initial condition under uic, and fitted a bandwidth of 43.7 MHz instead of the main loop's own. Initial conditions on casn (0.75 vdd), casp (0.25 vdd) and ieq (0.32 V) held the trims within 0.3 mV of their preset up to the release.

## 3 Cause

The rework's update gain spreads 6.6:1 over the corners. At ss the loop gain of 0.11 an update and a common-mode rest 23 mV off mid-range leave the trims moving for about 200 cycles, longer than a loop run at ss can last. At ff the loop gain of 0.75 an update moves each trim so far that every update kicks the phases.

## 4 Fix

Not fixed. The present dvvc, averager and eq_clockgen stay in the IP, because with them the loop holds the lock rule at every corner and the rework would lose the lock row at ss and ff. The next attempt must hold the update gain within 2:1 over the corners (a mean-bus current servo or a capacitor-ratio update) and move the common-mode rest inside 10 mV at ss, and the loop deck must start the trims from a settle of the smaller equaliser deck, as the architecture's loop bench does.

## 5 Attempt 3 in the closed loop

The charge-balance averager with the mean-bus servo (doc/notes/equaliser-gain-spread.md) was run in the loop deck (`signoff sim signoff/rxdll.toml loop`, 1377 transistors, 95 cycles, schematic). The figures are given in the next table.

| Corner | locked | dj_ps | spacing_ps | vctrl_drift_mv | bw_mhz | spe_ps | cpu_s |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 0 | 4.873 | 1.257 | -0.527 | 40.32 | 0.070 | 2649 |
| ss_0p665v_125c | 0 | 4.956 | 2.880 | -0.520 | 26.06 | 0.136 | 1965 |
| ff_0p735v_m40c | 0 | 42.036 | 1.917 | 2.903 | 48.05 | -2.356 | 2536 |

The lock rule failed on the detector error's spread at every corner. At tt every update dipped the trims by about 4 mV for the length of phi2, and the mean trim walked about 12 mV over the first four updates before it turned back, so P4 moved by 1 to 6 ps around each update.

At ff (79 cycles) the common mode of the trims swung by 25 to 40 mV from one update to the next with growing amplitude, so the proportional and integral path on cm is unstable there, and P4 moved by up to 31 ps. Before the release stage 4's trims already sat about 15 mV above the preset level. The equaliser of the first loop, which the IP keeps, holds the lock row at every corner.
