# RXDLL line mismatch budget

## 1 Method

The budget gives the untrimmed interval error of the clock input, delay line and phase buffers (subcircuit rxdll_line) under the threshold offset of 20 mV sigma that every transistor instance carries, whatever its size. A device written m=N stands for N instances and gets 20 mV/sqrt(N). The line is built to an untrimmed interval error of at most 3 ps sigma at every corner with all devices of rxdll_line mismatched at once (RXDLL architecture, section 3), so that the equaliser's fivefold suppression leaves room for the specification's 3 ps worst spacing error.

The line runs alone (benches/line.sp) at 2 GHz in the band that the loop bench presets, with vctrl and every trim held, every phase and ref_fb loaded as in the IP and two reference cycles of settling before two measured ones. Offsets are drawn per device from the seed and the device's path in the loop deck, so every deck of one seed shares them. In the IP the main loop moves vctrl until P4 meets ref_fb, so each mismatched line is re-locked before its intervals are read: a first run at the nominal line's lock point, a second where the nominal slope of the detector error puts zero, and the eight intervals interpolated linearly between the two to zero detector error. The figure of a group is the rms over three seeds (1, 2 and 3) and eight intervals of these re-locked intervals less the nominal line's own at its lock. The nominal line's own error against T/8 is given separately.

The device groups are given in the next table, by device name in the stage and by instance in rxdll_line. Every device of rxdll_line falls in exactly one group, and the script fails when one does not.

| Group | Devices |
|---|---|
| stage replica path | Nrd, Nrn, Nrx, Nrt of every vcdl_stage |
| starvers | Nps, Nns |
| switches | Npi, Nni |
| keepers | Nkp, Nkn |
| floor | Nnx |
| trims | Ntf, Ntr |
| band switches | Nb0, Nb1, Nb2 |
| phase buffers | xpb0 to xpb7 |
| stage-4 dummy buffers | xdm4 instances |
| reference replica buffer | xpbr (and xpbd before the rebuild) |
| ckin_buf | xin |
| lane loads | the bench's lane loads on P0 to P7 and the reference samplers (xsr, one sampler_load written m=4) |

## 2 Results

The interval error sigma (ps) of each group and of all devices at once is given in the next table, before and after the rebuild, all from the schematic. The root-sum-square of the groups is a second estimate of the all-device figure, because with three seeds the cross terms between groups do not average out. The last row is the nominal line without mismatch, against T/8.

| Group | before tt | before ss | before ff | after tt | after ss | after ff |
|---|---:|---:|---:|---:|---:|---:|
| stage replica path (Nrd, Nrn, Nrx, Nrt) | 6.38 | 5.26 | 7.33 | 1.35 | 1.09 | 1.72 |
| starvers (Nps, Nns) | 7.46 | 6.24 | 8.68 | 1.23 | 1.09 | 1.38 |
| switches (Npi, Nni) | 3.63 | 3.83 | 3.17 | 0.81 | 0.83 | 0.70 |
| keepers (Nkp, Nkn) | 1.25 | 1.25 | 1.35 | 0.69 | 0.72 | 0.74 |
| floor (Nnx) | 0.43 | 0.46 | 0.38 | 0.22 | 0.26 | 0.18 |
| trims (Ntf, Ntr) | 1.33 | 1.22 | 1.53 | 0.61 | 0.59 | 0.70 |
| band switches (Nb0 to Nb2) | 0.03 | 0.06 | 0.02 | 0.02 | 0.02 | 0.03 |
| phase buffers (xpb0 to xpb7) | 3.23 | 3.74 | 2.87 | 0.67 | 0.83 | 0.59 |
| stage-4 dummy buffers | 0.11 | 0.12 | 0.08 | 0.07 | 0.10 | 0.07 |
| reference replica buffer | 0.12 | 0.20 | 0.10 | 0.05 | 0.09 | 0.06 |
| ckin_buf | 0.49 | 0.70 | 0.35 | 0.32 | 0.47 | 0.21 |
| lane loads and reference samplers | 0.03 | 0.02 | 0.02 | 0.02 | 0.03 | 0.03 |
| root-sum-square of the groups | 11.13 | 9.96 | 12.32 | 2.33 | 2.22 | 2.62 |
| all devices of rxdll_line | 7.66 | 6.83 | 8.70 | 2.31 | 2.04 | 2.71 |
| nominal line, no mismatch | 1.29 | 2.15 | 0.64 | 3.79 | 3.81 | 4.14 |

The before columns ran the design of revision eb50866 with benches/mismatch_budget.py of revision 061d7af (the tt column with the same arithmetic, before the script's CPU figure was corrected). The after columns ran the rebuilt line at revision dd4c1de, where the loop bench presets band 3 at tt (lock at 0.355 V), band 1 at ss (0.332 V) and band 6 at ff (0.351 V), and the line deck settles two cycles. Each column is one run of `python3 benches/mismatch_budget.py --jobs 1 --out DIR --corner CORNER=RUN` (jobs 2 at ff), where RUN is the folder of `signoff sim signoff/rxdll.toml clocks --corner CORNER`, which supplies the corner's header and the kit's cells. `make mismatch-budget` runs the three corners in turn. A corner costs about 80 line runs, 160 to 225 CPU seconds at dd4c1de. The same line at revision 63a6d77, with band 2 preset at tt and three cycles of settling, gave 2.64, 2.08 and 2.72 ps with all devices mismatched, and band 2 at tt on revision 15772ce gave 2.60 ps.

With the two edge replica stages and the load stage in rxdll_line (doc/blocks/vcdl_stage.md, section 1) and the band ladder of revision 80c6f6d, the same script with all devices of rxdll_line mismatched at once (`--groups all`, three seeds) gave the figures in the next table. The replicas' devices fall in the stage groups of section 1 (their instance names are xs6, xs0 and xs5, and their dummy buffers xdm4p0, xdm4p1 and xdm4n1). A run at ff on revision 5453738 (binary ladder) with the replicas alone as groups put 1.01 ps on xs6, 1.37 ps on xs0 and 0.01 ps on xs5.

| Figure | tt | ss | ff |
|---|---:|---:|---:|
| all devices of rxdll_line (ps sigma) | 2.92 | 2.52 | 3.35 |
| nominal line, no mismatch (ps rms) | 0.47 | 0.80 | 0.29 |
| lock point (band, vctrl) | 3, 0.349 V | 1, 0.337 V | 6, 0.351 V |

The nominal error falls by a factor of 5 to 14, and the mismatch sigma rises by 0.5 to 0.6 ps, because the replicas' own mismatch moves P4 against the reference, which P0 to P1 takes at about 1.75 times its size. At ff the line misses its budget of 3 ps sigma. The reach that stage 1's slower trim needs, four sigma plus the nominal error, still falls at every corner (13.0 to 12.2 ps at tt, 12.0 to 10.9 ps at ss, 15.0 to 13.7 ps at ff), and against trim_slow_ps of the tune bench the margin improves from 2.2 to 2.6 ps at tt, from -1.8 to -0.8 ps at ss and from -1.0 to -0.3 ps at ff.

## 3 Shares and target

The untrimmed interval error after the rebuild is 2.31, 2.04 and 2.71 ps sigma at tt, ss and ff with every device mismatched at once (2.33, 2.22 and 2.62 ps as the root-sum-square of the groups), so the budget of 3 ps is met at every corner. Before the rebuild it was 6.8 to 8.7 ps (10.0 to 12.3 ps from the groups). Each group's share of the variance after the rebuild (its sigma squared over the sum of the groups' squares) is given in the next table, with the device change that took it there.

| Group | tt (%) | ss (%) | ff (%) | Change |
|---|---:|---:|---:|---|
| stage replica path | 34 | 24 | 43 | full-copy replica of 48, 8 and 12 instances into a 48-instance diode, mirrored 1:1 (was two-instance devices mirrored 2:1) |
| starvers | 28 | 24 | 28 | 48 long one-fin instances a side on vctrl and on the pull-up (was four) |
| switches | 12 | 14 | 7 | 24 one-fin instances (was one six-fin device) |
| keepers | 9 | 11 | 8 | 5 instances at 200 nm (was one at 100 nm) |
| trims | 7 | 7 | 7 | 12 instances (was four) |
| phase buffers | 8 | 14 | 5 | input 24+24 one-fin instances and output split into one-fin instances (was 3+3 fins, single devices) |
| ckin_buf | 2 | 4 | 1 | every reference edge device split into one-fin instances |
| floor, band switches, dummies, reference buffer, lane loads | 1 | 1 | 1 | split into one-fin instances |

The replica path and the starvers still carry half to two thirds of the variance. A device on vctrl adds the stage gain (3.3 to 4.9 /V) times its offset to its edge's delay in relative terms, so only its instance count reduces it, and the gate load that the line puts on vctrl (0.11 pF at tt, 5 % of the filter capacitor) grows as the square of that count at a fixed current and fin count an instance. ff has the least margin (0.29 ps), because the gain there is highest at the lock point. The stage's three-fold current, which keeps the many internal fins small against the output load, raises the replicas' static current to about 0.28 mA a stage at tt.

## 4 Limits

Three seeds give 24 intervals a group, so a group's sigma is uncertain by roughly 15 % and the all-device figure by more. The equivalence of m=N with N instances is first order, and it understates the current's spread by about 7 % at gm/I of 25 /V and more in deep weak inversion. The line runs with every trim at vdd/2, at 2 GHz only, with the estimated wire load (wire_scale 1). The nominal error after the rebuild is larger than before (doc/notes/vcdl_stage-drain-fins.md). It is systematic and falls to the equaliser and stage 1's trims, not to this budget.

## 5 Status in the IP

The rebuilt line was in the IP from revision dd4c1de to c0584d5, with the loop filter at 2.1 pF and the loop bench's tt preset in band 3, and was taken out at revision b13bbce. With it every loop, start, clocks, eqcheck, tune, pump and model row that the first line meets is met at every corner (doc/notes/vcdl_stage-loop-bandwidth.md, doc/notes/model-bandwidth-rebuilt-line.md). The first attempt (revision 63a6d77) was not taken into the IP, because with the 2.35 pF filter and band 2 at tt the loop bench missed its bandwidth (19.16 MHz) and model agreement (53.9 %) at tt.

The mismatch bench with the rebuilt line (`signoff sim signoff/rxdll.toml mismatch --corner CORNER --at mismatch_seed=SEEDS -j 1`, revision dd4c1de for seeds 101 to 105 at tt and ss and seeds 101, 104 and 105 at ff, revision 13593bc for seeds 102 and 103 at ff, schematic) gave the figures in the next table. untrimmed_sigma_ps is the rms over the eight intervals of one part, held where P4 sits the detector's static offset away from ref_fb, so a seed with a large static offset (102) also shifts every interval.

| Seed | tt untrimmed (ps) | tt spe (ps) | tt locked | ss untrimmed (ps) | ss spe (ps) | ss locked | ff untrimmed (ps) | ff spe (ps) | ff locked |
|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 101 | 2.222 | 4.739 | 1 | 2.437 | 5.841 | 1 | 2.064 | 3.967 | 1 |
| 102 | 14.726 | -31.175 | 0 | 9.097 | -17.599 | 0 | 26.782 | -59.871 | 0 |
| 103 | 4.757 | 1.847 | 1 | 4.357 | 1.289 | 1 | 5.666 | 2.442 | 0 |
| 104 | 3.441 | -5.520 | 1 | 2.762 | -4.741 | 1 | 4.216 | -6.896 | 0 |
| 105 | 2.171 | -4.979 | 0 | 2.276 | -4.989 | 0 | 2.085 | -4.312 | 0 |

With the first line (sign-off run of bf8e591) the worst untrimmed figure was 24.69, 20.44 and 33.07 ps at tt, ss and ff, all on seed 102. The rows mismatch_untrimmed_sigma, mismatch_static_phase_error and mismatch_lock stay missed and on signoff/pending. Seed 102's static phase error comes from the pump and detector (doc/mismatch_budget_loop.md), and seeds 103 and 104 exceed 3 ps on one part where the line budget's three seeds give 2.0 to 2.7 ps sigma, which was not traced further. At ff, seeds 102 and 103 needed the repeated confirming run of doc/notes/mismatch-ff-timestep.md.

With the rebuilt pump as well, the loop bench missed model_agreement at ff (23.67 %), and the rebuilt line's agreement at ff was found to sit at the row's limit on its own (doc/notes/vcdl_stage-loop-bandwidth.md, section 5). The rebuilt pump meets every row with the first line, so the IP carries the first line and the rebuilt pump. This is the second attempt at the line's budget.
