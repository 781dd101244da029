# RXDLL mismatch bench

## 1 Method

Every transistor instance of the IP, its lane loads and the bench's clock drivers carries a threshold offset (delvtrand) of 20 mV sigma. The offset of a device is drawn from the run's seed and the device's hierarchical path in the closed-loop deck (benches/offsets.py), so each small deck of one seed gives a device the offset that it has in the closed loop. A device written m=N stands for N instances and gets 20 mV/sqrt(N). The offsets are set by alter lines in each deck's control block before the run.

The bench (benches/mismatch.py, a command bench with every block in its cell list) runs three decks for each seed, all from the schematic:

1. The detector deck (benches/detector.sp) holds the IP's pfd, charge_pump and bias with vctrl on a source, drives ref_fb and P4 through bench phase buffers at set skews, and finds the skew at which the pump's net charge a cycle is zero. That skew (detector_spe_ps) places P4 for the line search.
2. The line deck (benches/line.sp) holds rxdll_line, the clock input, the four stages, the phase buffers and the reference replica, with the IP's phase loads, the trims on vdd/2 and vctrl on a source. Three runs (a point near the nominal lock, a probe placed with a typical line gain, then a secant step) find the vctrl at which P4 sits detector_spe_ps from ref_fb. The eight intervals of the last run are the untrimmed intervals (untrimmed_ps, the worst, and untrimmed_rms_ps, the RMS of the eight), because the trims sit at mid-range as with the equaliser held. untrimmed_sigma_ps, the row's figure, is the RMS of the eight interval errors less the nominal line's own at its lock, from two more runs without offsets in the same command, so it holds only what mismatch adds. line_error_ps (the last run's distance from the target) and vctrl_start_v show how far the search converged.
3. The closed loop (benches/loop.sp, the whole IP) starts at that vctrl with the equaliser held, and runs 99 reference cycles at 100 time steps a cycle (section 3.2). The line and the detector are enabled after two cycles, and the held trims recover from the line's start over the next 24 (doc/notes/mismatch-held-trims.md). From there on the run is judged as rxdll_lockdet judges it (section 1.1). The closed loop's mean detector error over the 64 reference cycles that the qualification window covers is the static phase error (spe_ps). settled is the loop bench's stricter rule over the last 64 cycles, which also asks for a peak-to-peak detector error under 2 ps, its mean within 8 ps, every interval within T/32 and a vctrl drift under 1 mV, and it is printed beside the rows.

The bench runs seeds 101 to 105 at every corner. The equaliser's settling under mismatch is not run, because the present equaliser needs several hundred reference cycles at ss and its repair is still open (equaliser_rework on the pending list), so spacing_ps, the suppression ratio and the largest trim excursion are not printed yet and the rows on spacing_ps stand on the pending list.

### 1.1 Lock qualification

rxdll_ctrl samples the flags on clk_div, the reference divided by four, through the two-flop synchroniser u_flag_sync, and rxdll_lockdet qualifies lock after 16 consecutive samples of inwin. The bench reads inwin, harm, below and above at every rising clk_div edge (the vdd/2 crossing of v(clk_div) in loop.dat) after the 26th reference cycle. A sample qualifies with inwin above vdd/2 and the other three below it, and any other sample restarts the count. A sample reaches the counter two clk_div edges after it is taken, so the samples of the last two edges of the record are not judged, and a record with fewer than 16 judged samples fails the bench. The 99 cycles hold 18 or 19 rising clk_div edges after the settling, whatever clk_div's phase. The figures of the qualification are given in the next table.

| Figure | Meaning |
|---|---|
| locked | 1 when 16 consecutive judged samples qualify |
| qualifying_samples | judged samples that qualify, consecutive or not |
| lock_sample | clk_div edge after the settling at which qualified would rise, 18 at the earliest (not printed without lock) |

The bench is stricter than rxdll_lockdet during acquisition in one respect. There a single below, above or harm sample does not stop the count, and only eight held samples step the band or restart, while the bench restarts its count on any of them. In lock, rxdll_lockdet drops lock on any below or above sample, as the bench does.

## 2 Rows

The rows on the bench's figures are given in the next table. Each is judged at every corner for each of the five seeds.

| Row | Figure | Limit |
|---|---|---|
| spacing_error | spacing_ps | at most 3 ps (not printed yet) |
| spacing_error_stretch | spacing_ps | at most 1.5 ps, stretch (not printed yet) |
| mismatch_untrimmed_sigma | untrimmed_sigma_ps | at most 3 ps |
| mismatch_static_phase_error | spe_ps (closed loop, qualification window) | within +/- 8 ps |
| mismatch_lock | locked | 1 |
| nominal_interval_rms | nominal_rms_ps | at most 1.5 ps |

nominal_rms_ps is the RMS over the eight intervals of the nominal line's own interval error at its lock point, from the two runs without offsets. It does not depend on the seed, but the row carries the seeds of the other mismatch rows, because a row on this bench without them would start a run without a seed.

## 3 Results

### 3.1 Seeds 101 to 105

The IP of revision 2074b09 (the rebuilt line with the rebuilt pump, detector and window comparators) ran on the bench of revision 6c5900d for seeds 101 to 105 at every corner (`signoff sim signoff/rxdll.toml mismatch -j 1 --corner CORNER --at mismatch_seed=101,102,103,104,105 --out build/final-CORNER`, the three corners at once, schematic). Each seed's figures are given in the next table, with its cpu_s as a ratio to the tt loop bench's (section 3.3). The loop deck holds 801 transistors.

| Corner | Seed | locked | qualifying_samples | lock_sample | settled | spe_ps | detector_spe_ps | untrimmed_sigma_ps | untrimmed_rms_ps | untrimmed_ps | nominal_rms_ps | line_error_ps | vctrl_start_v | vctrl_drift_mv | cpu_s | Ratio to tt loop |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 101 | 1 | 16 | 18 | 1 | 3.153 | 2.985 | 2.226 | 3.806 | 6.672 | 3.768 | -0.008 | 0.35654 | 0.535 | 752.6 | 1.02 |
| tt_0p70v_25c | 102 | 1 | 16 | 18 | 1 | -1.588 | -1.688 | 2.932 | 3.53 | 6.607 | 3.768 | -0.002 | 0.35843 | 0.129 | 723.1 | 0.98 |
| tt_0p70v_25c | 103 | 1 | 16 | 18 | 0 | 1.484 | 1.296 | 4.565 | 7.389 | 16.114 | 3.768 | -0.016 | 0.35233 | 0.648 | 728.7 | 0.98 |
| tt_0p70v_25c | 104 | 1 | 16 | 18 | 1 | 1.008 | 0.904 | 2.49 | 4.378 | 7.775 | 3.768 | -0.014 | 0.35656 | 0.175 | 663.5 | 0.90 |
| tt_0p70v_25c | 105 | 1 | 16 | 18 | 1 | -1.042 | -1.168 | 1.984 | 4.829 | 9.863 | 3.768 | 0.004 | 0.35542 | 0.113 | 589.9 | 0.80 |
| ss_0p665v_125c | 101 | 1 | 16 | 18 | 1 | 4.461 | 4.224 | 2.339 | 4.094 | 6.853 | 3.786 | 0.035 | 0.33241 | 0.877 | 555.6 | 0.75 |
| ss_0p665v_125c | 102 | 1 | 16 | 18 | 0 | -2.198 | -1.987 | 3.002 | 2.972 | 5.953 | 3.786 | 0.152 | 0.33727 | -1.282 | 641.8 | 0.87 |
| ss_0p665v_125c | 103 | 1 | 16 | 18 | 0 | 1.661 | 1.54 | 4.428 | 7.31 | 15.962 | 3.786 | -0.016 | 0.32774 | 0.583 | 589.5 | 0.80 |
| ss_0p665v_125c | 104 | 1 | 16 | 18 | 0 | 2.189 | 1.923 | 2.489 | 4.784 | 7.513 | 3.786 | 0.03 | 0.33212 | 1.195 | 536.0 | 0.72 |
| ss_0p665v_125c | 105 | 1 | 16 | 18 | 1 | -1.995 | -1.924 | 1.66 | 4.153 | 8.106 | 3.786 | 0.054 | 0.33318 | -0.417 | 510.5 | 0.69 |
| ff_0p735v_m40c | 101 | 1 | 16 | 18 | 0 | 1.952 | 2.318 | 2.148 | 3.938 | 6.986 | 4.118 | -0.01 | 0.35291 | -1.43 | 892.0 | 1.21 |
| ff_0p735v_m40c | 102 | 1 | 16 | 18 | 1 | -1.512 | -1.673 | 3.227 | 4.707 | 7.609 | 4.118 | 0.006 | 0.35322 | 0.179 | 850.9 | 1.15 |
| ff_0p735v_m40c | 103 | 1 | 16 | 18 | 0 | 0.907 | 1.055 | 5.294 | 8.363 | 18.479 | 4.118 | -0.023 | 0.3484 | -0.592 | 798.0 | 1.08 |
| ff_0p735v_m40c | 104 | 1 | 16 | 18 | 1 | 0.511 | 0.354 | 2.664 | 4.676 | 8.388 | 4.118 | 0.007 | 0.35317 | 0.172 | 758.8 | 1.03 |
| ff_0p735v_m40c | 105 | 1 | 16 | 18 | 1 | -0.55 | -0.722 | 2.48 | 5.832 | 11.895 | 4.118 | 0.008 | 0.35069 | 0.209 | 848.7 | 1.15 |

Every seed qualifies lock at every corner at the first edge that allows it (lock_sample 18). On the waveforms of every seed, inwin stays within 20 mV of the supply and harm, below and above within 1 mV of ground from the settling to the end of the run. The closed loop's static phase error lies within -2.20 to +4.46 ps and follows the detector deck's figure within 0.37 ps, so mismatch_lock and mismatch_static_phase_error are met. At ff the detector error still moves by about 1 ps over the window (1.4 to 2.3 ps for seed 101), and the loop bench's stricter rule (settled) fails on the vctrl drift or on an interval past T/32 for six of the fifteen seeds.

mismatch_untrimmed_sigma is missed by seed 103 at every corner (4.57, 4.43 and 5.29 ps) and by seed 102 at ss and ff (3.002 and 3.227 ps), and met by the others (1.66 to 2.93 ps). nominal_interval_rms is missed at every corner (3.77, 3.79 and 4.12 ps), because the rebuilt line has a nominal interval error of that size without mismatch (doc/notes/vcdl_stage-loop-bandwidth.md, section 4). The figure does not depend on the seed.

The table above comes from the line without edge replicas. The sign-off run of revision 88f5061 (`.ci/run` on a clean clone, schematic), whose line has two edge-replica stages in front of stage 1 and a load stage after stage 4, gave the figures in the next table for the same seeds.

| Corner | untrimmed_sigma_ps, seeds 101 to 105 | spe_ps, seeds 101 to 105 | nominal_rms_ps | locked, lock_sample |
|---|---|---|---:|---|
| tt_0p70v_25c | 2.21, 3.263, 6.765, 3.317, 2.314 | 3.673, -1.515, 2.176, 1.13, -0.943 | 0.538 | 1 and 18 on every seed |
| ss_0p665v_125c | 2.406, 3.649, 5.98, 3.595, 1.891 | 4.58, -2.063, 1.843, 2.389, -1.74 | 0.815 | 1 and 18 on every seed |
| ff_0p735v_m40c | 1.983, 3.269, 7.548, 3.149, 2.583 | 3.56, -1.457, 3.487, 0.597, -0.497 | 0.481 | 1 and 18 on every seed |

nominal_interval_rms is met at every corner there. mismatch_untrimmed_sigma is missed on seeds 102 to 104 and worse than without the replicas, whose own mismatch adds to the line's (doc/mismatch_budget.md), and it stays on signoff/pending after three attempts.

### 3.2 Time steps of the confirming run

The qualification reads only the monitor's and the window comparators' flags and a mean detector error, so the confirming run was tried at 100 time steps a reference cycle against the 200 of the loop bench. Seed 101 ran both ways at every corner (`signoff sim signoff/rxdll.toml mismatch --corner CORNER --at mismatch_seed=101 --out build/NAME`, 200 steps on revision 78179ef and 100 steps on revision 6c5900d, schematic). The figures of the confirming run and its cost are given in the next table. Points are the accepted time points in loop.dat, and the CPU columns are the bench's own split (closed loop) and its cpu_s (whole seed).

| Corner | Steps | locked | qualifying_samples | lock_sample | spe_ps | vctrl_drift_mv | settled | Points | Closed loop (CPU s) | cpu_s |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 200 | 1 | 16 | 18 | 3.156 | 0.562 | 1 | 33747 | 666.2 | 717.9 |
| tt_0p70v_25c | 100 | 1 | 16 | 18 | 3.153 | 0.535 | 1 | 29938 | 604.1 | 655.7 |
| ss_0p665v_125c | 200 | 1 | 16 | 18 | 4.442 | 0.888 | 1 | 26906 | 506.9 | 557.7 |
| ss_0p665v_125c | 100 | 1 | 16 | 18 | 4.461 | 0.877 | 1 | 23756 | 509.2 | 554.6 |
| ff_0p735v_m40c | 200 | 1 | 16 | 18 | 1.953 | -1.428 | 0 | 39517 | 750.7 | 806.8 |
| ff_0p735v_m40c | 100 | 1 | 16 | 18 | 1.952 | -1.430 | 0 | 34917 | 757.2 | 813.5 |

Every flag sample is the same both ways (inwin within 10 mV of the rail and harm, below and above within 1 mV of ground at every judged edge), and the static phase error moves by at most 0.02 ps. The run takes 100 steps a cycle. It keeps 11 to 12 % fewer time points, but each point needs more iterations, so the CPU time falls by 9 % at tt and stays within 1 % at ss and ff, which is inside the spread of a shared machine. The detector deck and the line runs are the same both ways (detector_spe_ps 2.985, 4.224 and 2.318 ps at tt, ss and ff).

### 3.3 CPU

The tt loop bench ran once on the same machine and branch (`signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c --out build/loop-tt`, revision 2074b09, schematic) with cpu_s = 739.8. Against it, seed 101 at 100 steps costs 0.89 at tt, 0.75 at ss and 1.10 at ff, and each seed of the run in section 3.1 is given as such a ratio there. The closed loop takes more than nine tenths of a seed.

The 43-cycle confirming run of the earlier bench was priced on the same deck of seed 101 at tt, cut at 43 cycles with 200 steps and run by hand with ngspice: 273.4 CPU s against 604.1 s for the 99-cycle run at 100 steps, so with the unchanged detector and line runs (51.6 s) a seed costs about 2.0 times as much as before (655.7 s against about 325 s, 0.44 of the tt loop bench). In the sign-off run of revision 65f26cb the benches other than mismatch cost 28.6 CPU minutes, 7.7 times that run's tt loop bench (doc/cpu_budget.md). The fifteen seeds of section 3.1 cost 0.69 to 1.21 times the tt loop bench each, 14.1 times in all, so the whole sign-off run comes to about 21.8 times the tt loop bench, inside the 22 allowed with little margin. That run shared the machine with other jobs, and seed 101 cost 0 to 13 % less in its runs of section 3.2 (13.7 times in all at those ratios).

### 3.4 Earlier runs

Each seed's figures from the sign-off run of revision 65f26cb (`.ci/run` on a clean clone, schematic) are given in the next table. The line is the first design's, and the pump, detector and window comparators the rebuilt ones. That bench read the flags at the last 16 reference edges of a 43-cycle run, which are four clk_div samples, and its spe_ps was the detector deck's figure, with the closed loop's mean over 16 cycles beside it (loop_spe_ps).

| Corner | Seed | locked | settled | spe_ps | loop_spe_ps | untrimmed_sigma_ps | untrimmed_rms_ps | untrimmed_ps | vctrl_drift_mv |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 101 | 1 | 1 | 3.019 | 3.3 | 8.596 | 7.904 | 13.886 | 0.371 |
| tt_0p70v_25c | 102 | 1 | 0 | -1.708 | -1.586 | 17.928 | 18.356 | 41.328 | 0.004 |
| tt_0p70v_25c | 103 | 1 | 0 | 1.281 | 1.731 | 9.727 | 9.657 | 19.149 | 0.159 |
| tt_0p70v_25c | 104 | 1 | 0 | 0.918 | 1.038 | 8.816 | 9.895 | 22.551 | 0.103 |
| tt_0p70v_25c | 105 | 1 | 1 | -1.186 | -0.873 | 7.739 | 7.592 | 15.056 | 0.017 |
| ss_0p665v_125c | 101 | 1 | 1 | 4.289 | 4.533 | 7.393 | 6.452 | 11.292 | 0.199 |
| ss_0p665v_125c | 102 | 1 | 0 | -1.999 | -2.1 | 17.153 | 18.021 | 41.076 | -0.32 |
| ss_0p665v_125c | 103 | 1 | 0 | 1.512 | 1.794 | 8.432 | 8.408 | 16.625 | -0.154 |
| ss_0p665v_125c | 104 | 1 | 0 | 1.966 | 2.533 | 7.605 | 9.296 | 21.722 | 0.706 |
| ss_0p665v_125c | 105 | 1 | 1 | -1.977 | -1.73 | 6.678 | 6.869 | 13.438 | -0.216 |
| ff_0p735v_m40c | 101 | 1 | 0 | 2.329 | 1.245 | 10.591 | 10.366 | 17.958 | -1.666 |
| ff_0p735v_m40c | 102 | 1 | 0 | -1.688 | -1.525 | 18.949 | 18.971 | 41.962 | 0.118 |
| ff_0p735v_m40c | 103 | 1 | 0 | 1.048 | 1.172 | 11.127 | 11.015 | 21.691 | -0.05 |
| ff_0p735v_m40c | 104 | 1 | 0 | 0.384 | 0.522 | 10.015 | 10.466 | 23.177 | 0.134 |
| ff_0p735v_m40c | 105 | 1 | 0 | -0.755 | -0.512 | 8.538 | 8.472 | 16.114 | 0.124 |

Every seed passed that check, with static phase errors within +/- 4.3 ps. The check depended on the window's position (doc/notes/mismatch-lock-window.md), so these lock verdicts are not rxdll_ctrl's. The untrimmed interval error of the first line was 6.7 to 19.0 ps rms, and seed 102 was the worst at every corner. The sign-off run of revision bf8e591, with the first pump and detector and one cycle of settling, passed 3, 4 and 0 seeds at tt, ss and ff by the same check, with detector deck static phase errors down to -60.5 ps (seed 102 at ff).

## 4 Outside CI

`make mismatch-expand` checks the m=N rule on the same draw: every m=N device of the line deck is written out as N instances, each with its own offset, and the m=N deck gives each such device the mean of those N offsets. The two decks are compared seed by seed on the intervals, with vctrl held at the loop's preset plus 35 mV in both.

The rebuilt line is written m=N throughout, and `make mismatch-expand` ran on it at every corner for seeds 101 to 105 (revision c0584d5, schematic; the bench prints the figures below and writes each seed's figures to mismatch_expand.csv). The mean difference of each interval over the five seeds and its spread from seed to seed are given in the next table in ps (m=N deck less expanded deck).

| Corner | Figure | P0-P1 | P1-P2 | P2-P3 | P3-P4 | P4-P5 | P5-P6 | P6-P7 | P7-P0 |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | mean difference | -1.73 | 0.67 | 0.54 | 0.76 | -1.95 | 0.54 | 0.58 | 0.62 |
| tt_0p70v_25c | spread (sigma over seeds) | 0.14 | 0.16 | 0.17 | 0.24 | 0.23 | 0.09 | 0.12 | 0.14 |
| ss_0p665v_125c | mean difference | -1.41 | 0.62 | 0.39 | 0.64 | -1.59 | 0.44 | 0.46 | 0.48 |
| ss_0p665v_125c | spread (sigma over seeds) | 0.16 | 0.14 | 0.15 | 0.22 | 0.27 | 0.08 | 0.10 | 0.15 |
| ff_0p735v_m40c | mean difference | -2.29 | 0.80 | 0.72 | 0.97 | -2.45 | 0.68 | 0.73 | 0.85 |
| ff_0p735v_m40c | spread (sigma over seeds) | 0.16 | 0.17 | 0.23 | 0.30 | 0.24 | 0.08 | 0.14 | 0.14 |

The difference is almost the same for every seed. With the mean offset on one device the line runs slower over four stages (P4 against ref_fb), because N instances each with its own offset carry more current on average than one device with their mean offset, whose current is exponential in the offset in weak inversion. That delay is common to the part, and the main loop takes it out with vctrl, which the fixed vctrl of this check does not do, so it shows as the two short intervals at the wrap. What mismatch adds from seed to seed agrees within 0.3 ps sigma at every corner, so the first-order rule holds for the random part. The first check, on the same line at revision 63a6d77 before the 2.1 pF filter and the one-dummy bench decks, gave the same picture at tt (-2.62 and -2.79 ps on the two short intervals, at most 0.29 ps spread).

## 5 Seeds 101 to 150

The IP's present design (the first line with the rebuilt pump, detector and window comparators, and the confirming run with 24 cycles of settling) ran over seeds 101 to 150 at every corner on revision 5bc1abb (`signoff sim signoff/rxdll.toml mismatch -j 6 --corner CORNER --at mismatch_seed=101,...,150`, the command of `make mismatch-seeds` with six cores, schematic, summarised by `python3 benches/mismatch_seeds.py build/mismatch-seeds`). Its summary is given in the next table, with the same columns as the table of the first design below.

| Corner | Seeds with figures | Untrimmed sigma (ps) | Worst seed (ps) | spe mean (ps) | spe sigma (ps) | Worst spe (ps) | Seeds past +/- 8 ps | Seeds locked | Seeds failed |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 50 | 11.2 | 24.7 | -0.129 | 1.57 | -4.61 | 0 | 50 | 0 |
| ss_0p665v_125c | 50 | 10.2 | 23.4 | -0.191 | 2.27 | -6.08 | 0 | 50 | 0 |
| ff_0p735v_m40c | 49 | 12.4 | 25.4 | -0.084 | 1.29 | -3.80 | 0 | 49 | 1 |

Every seed with figures passed the bench's lock check of that revision (the flags at the last 16 reference edges, section 3.4) and kept its static phase error from the detector deck within +/- 6.1 ps. The static phase error's sigma is 1.57, 2.27 and 1.29 ps, so at ss it lies above the 2 ps of the main loop's mismatch budget, where the detector deck over seeds 1 to 10 gave 1.57 ps (doc/mismatch_budget_loop.md, run D). The untrimmed sigma of 10.2 to 12.4 ps belongs to the first line. Seed 137 at ff ended without figures, because the waveform of one of its decks held a time point that was not later than the one before it, which the bench's reader refuses.

The first design (line, pump and detector) ran as follows. `make mismatch-seeds` runs the bench over seeds 101 to 150 at every corner and summarises each corner with benches/mismatch_seeds.py. It ran at tt_0p70v_25c on revision 532a5c2 and at ss_0p665v_125c on revision 43ca8b3, and at ff_0p735v_m40c on revision 6368ef7, whose circuits and mismatch bench are those of the sign-off run of bf8e591 apart from refactors of the bench that gave the same figures (seed 101 at ff repeats the sign-off run's figures exactly, schematic). The ss and ff corners were started by hand with the target's signoff sim command (ff with `-j 2`), because the target then stopped at the first corner with a failed seed. The summary is given in the next table. The untrimmed sigma is pooled over the seeds (the RMS of their untrimmed_sigma_ps), and the static phase error's mean and sigma are taken over the seeds.

| Corner | Seeds with figures | Untrimmed sigma (ps) | Worst seed (ps) | spe mean (ps) | spe sigma (ps) | Worst spe (ps) | Seeds past +/- 8 ps | Seeds locked | Seeds failed |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| tt_0p70v_25c | 47 | 15.1 | 29.8 | -3.2 | 23.9 | 56.7 | 28 | 20 | 3 |
| ss_0p665v_125c | 48 | 12.7 | 30.9 | 1.25 | 18.0 | 71.1 | 24 | 29 | 2 |
| ff_0p735v_m40c | 39 | 17.9 | 38.9 | -10.9 | 33.1 | -99.5 | 23 | 12 | 11 |

A failed seed ended without figures. For seeds 114 and 115 at tt the detector deck found no skew within 0.3 of a period at which the pump's net charge is zero, so such a part has no lock point. For seed 110 at both corners the mean pump current did not rise monotonically over the probed skews, which the detector deck refuses. For seed 115 at ss the line deck's search left the line without a complete cycle of eight phases. At ff eleven seeds failed: 114 and 115 had no lock point, 110 and 121 had a mean pump current that did not rise with the skew, 143 had no zero of the current between the two skews that should bracket it, 108, 133 and 141 left the line without a complete cycle of eight phases, and for 124, 126 and 144 ngspice found no operating point of the detector deck. The last three are failures of the bench's deck, not verdicts on the part. The first design's untrimmed sigma over fifty seeds (15.1, 12.7 and 17.9 ps) and static phase error sigma (23.9, 18.0 and 33.1 ps) confirm the review's figures (DR-31 and DR-32) on the project's own bench.
