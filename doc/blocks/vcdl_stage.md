# vcdl_stage: current-starved delay stage

## 1 Design

The stage is a pair of inverters, one for each output, each driven from the opposite input. Each pull-down is a bank of starvers on vctrl, a floor device with its gate at vdd and a trim device, all in parallel. Each pull-up is a pmos starver mirrored 1:1 from a replica (pbias_r or pbias_f), which is a full copy of a pull-down bank into a pmos diode of the starver's own size, so the rising edge follows vctrl and the trims as the falling edge does. trim_r acts on the transition that follows a rising in_p (out_p rising through pbias_r and out_n falling), and trim_f on the other.

The stage is built to a mismatch budget. The threshold offset of 20 mV sigma belongs to each transistor instance whatever its size, so every device that sets an edge is written as m one-fin instances (a device of m instances gets 20 mV/sqrt(m)). Long instances let many of them carry the current of a few short ones. The offset of a device on vctrl acts as a vctrl error on its own edge, worth the stage gain K times the offset, so the starvers and the replica's vctrl devices carry the most instances. The instance counts are given in the next table.

| Device | Function | Instances | Length (nm) |
|---|---|---:|---:|
| Npi, Nni | switches | 24 | 20 |
| Nps | pull-up starvers | 48 | 200 |
| Nns | pull-down starvers on vctrl | 48 | 120 |
| Nnx | floor, gate at vdd | 8 | 200 |
| Ntf, Ntr | trims | 12 | 60 |
| Nrd | replica pmos diode | 48 | 200 |
| Nrn, Nrx, Nrt | replica copy of Nns, Nnx, Ntf | 48, 8, 12 | 120, 200, 60 |
| Nkp, Nkn | keepers | 5 | 200 |
| Nb0, Nb1, Nb2 | band switches | 5, 10, 23 | 20 |

Many fins on the internal nodes up and dn share their charge with the output as a switch opens, which makes the delay depend on the input edge rate (doc/notes/vcdl_stage-drain-fins.md). The stage therefore carries three times the current and load of the first design: each output has a fixed 3.3 fF and band capacitors of 3.2, 7.1 and 16.0 fF, switched to vss. A band bit high adds its capacitor, so band code 0 is the fastest. The floor and trim currents do not follow vctrl, and their share holds K near 4 /V over the window, where the starvers alone fall from about 25 to 12 /V. Weak cross-coupled keepers hold the outputs complementary. The stage has 30 transistor lines and 664 instances.

The replicas draw about 0.28 mA a stage at tt, which the first design's half-size replicas did not. The stage loads vctrl with 28.6 fF (small-signal, tt, 0.32 V), so the line adds about 0.11 pF to the 2.1 pF filter capacitor, against 7 fF in the first design. Each trim net carries 2.3 fF of gate (0.45 fF before) beside the averager's 100 fF.

Part of a stage's delay follows its input edges, their rate and how far the falling input leads the rising one. In a chain of stages that lead settles to a steady value, and a stage whose lead is off by some amount hands on about 0.6 to 0.7 of it, with the opposite sign. A stage driven by ckin_buf's fast edges, whose lead is near zero, ran about 8.5 ps short, and the error rang on through the next stages (doc/notes/vcdl_stage-drain-fins.md). In rxdll_line, therefore, two replica stages (xs6 and xs0, with both trims at vdd/2 on a divider) stand between ckin_buf and stage 1, and stage 4 drives a fifth stage (xs5) instead of a buffer input, because a buffer input loads more than a stage input does. xs0 runs on vctrl and the band and carries the loads of every other stage, with s0n driving the reference replica buffer, so its delay cancels at the detector. xs6 drives only xs0's input, which keeps its own lead closer to the steady value than a fully loaded stage would. xs6 and xs5 only shape edges, so their control input sits at vdd/2, inside the window, and their gates stay off vctrl. Five stages then load vctrl, about 0.14 pF, against 0.11 pF for four.

A band switch that closes pulls its floating capacitor node to vss, which disturbs the next edge by up to 5 ps at ss. In the loop the band code changes only before lock, and the tune bench skips one period after every band change.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | in | differential input, rail to rail, 24+24 fins each |
| out_p, out_n | out | differential output, to the next stage and one phase buffer |
| vctrl | in | control voltage, higher is faster |
| trim_r, trim_f | in | trims of the two transitions, higher is faster, mid-range vdd/2 |
| band0, band1, band2 | in | load band code, a bit high adds load |
| vdd, vss | supply | 0.7 V |

## 3 Results

The tune bench runs the two edge replicas and four stages with their phase buffers, distribution wires and sampler loads, and the load stage after stage 4, as in the IP, with vctrl swept over the window (vlo to vhi) in every band and every trim at vdd/2. The stage delay is a quarter of the delay from the replica reference (a buffer on the output of xs0) to P4 rising. The gain is K = -d ln(delay) / d vctrl over the lower and upper thirds of the window in each band. The trim figures come from a second run at the 2 GHz lock point, in which trim_r of the first stage alone is moved and the shift of P4 is read. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml tune --corner CORNER -j 1`, which runs both wire loads, on the tree of revision ae27797.

| Figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---:|---:|---:|---:|---:|---:|
| f_low_ghz (at most 1.6) | 0.878 | 0.874 | 0.581 | 0.577 | 1.423 | 1.418 |
| f_high_ghz (at least 2.4) | 3.892 | 3.745 | 2.696 | 2.588 | 5.635 | 5.448 |
| overlap_pct (at least 10) | 53.5 | 53.0 | 36.4 | 35.8 | 66.6 | 66.2 |
| K, least over bands (/V) | 3.39 | 3.38 | 3.42 | 3.39 | 3.58 | 3.56 |
| K, greatest over bands (/V) | 4.52 | 4.54 | 3.62 | 3.63 | 4.93 | 4.92 |
| kv_spread (at most 1.45) | 1.334 | 1.343 | 1.060 | 1.070 | 1.380 | 1.382 |
| 2 GHz point nearest vmid (band, vctrl) | 2, 0.320 V | 2, 0.324 V | 1, 0.341 V | 0, 0.292 V | 6, 0.352 V | 6, 0.354 V |
| trim_ps_per_mv at vdd/2 | 0.164 | | 0.102 | | 0.156 | |
| trim_slow_ps | 14.7 | | 10.2 | | 13.4 | |
| trim_fast_ps | 19.9 | | 13.3 | | 18.6 | |

Every tune row is met at every corner and wire load. With the replicas every stage sees a starved stage's edges, and stage 1 no longer runs short, more so in the heavier bands. Inside the window narrowed by the comparators' offsets that left a gap between bands 0 and 1 at ss, so the band ladder is below binary weights (3.2, 7.1 and 16.0 fF) with C0 at 3.3 fF, which gives 19.8 % in the narrowed window at ss (doc/notes/vcdl_stage-window-overlap-ss.md). The trim slope of stage 1 fell by about a quarter (0.217, 0.135 and 0.184 ps/mV at revision 2074b09), because part of a trim's move on stage 1 is now handed back by stage 2 through the lead of its input edges. At 2 GHz the band search of rxdll_ctrl stops at band 3 at tt (the fastest band that is late at vmid), band 1 at ss and band 6 at ff, and the loop bench presets those bands. On the line deck they lock at 0.349, 0.337 and 0.351 V.

The nominal line's own interval error at its 2 GHz lock point, from `signoff sim sweeps/rxdll_line_nominal.toml line_nominal --corner CORNER` (the mismatch bench's search on the line deck, schematic), is given in the next table before the edge replicas (revision 2074b09) and with them (revision 2520eee).

| Interval error (ps) | tt 2074b09 | tt 2520eee | ss 2074b09 | ss 2520eee | ff 2074b09 | ff 2520eee |
|---|---:|---:|---:|---:|---:|---:|
| P0 to P1 | -6.92 | -0.21 | -6.84 | -0.79 | -7.58 | 0.30 |
| P1 to P2 | -0.21 | -0.53 | -1.67 | -0.81 | 1.20 | -0.52 |
| P2 to P3 | 3.30 | 0.34 | 3.90 | 0.47 | 2.64 | 0.24 |
| P3 to P4 | 2.83 | -0.07 | 2.95 | -0.08 | 3.08 | -0.05 |
| P4 to P5 | -5.34 | 1.30 | -4.28 | 1.90 | -6.47 | 1.10 |
| P5 to P6 | 0.36 | -0.34 | -0.60 | -0.33 | 1.46 | -0.44 |
| P6 to P7 | 2.97 | 0.26 | 3.32 | 0.27 | 2.52 | 0.19 |
| P7 to P0 | 3.05 | 0.10 | 3.41 | 0.16 | 3.16 | 0.02 |
| rms | 3.77 | 0.54 | 3.79 | 0.82 | 4.12 | 0.48 |

What is left is mostly stage 1 running 1.1 to 1.9 ps long on P4 to P5, the part of the lead error that the two replicas still hand on. P0 to P1 is shorter than P4 to P5 by twice the delay by which s0n, and so the reference, lags s0p. s0p rises on ckin_buf's rising ref_p and falling ref_n, s0n on the falling ref_p and rising ref_n, and that second pair arrives about 1.3 to 1.6 ps later than the first at ss.

The untrimmed interval error under mismatch was 2.0 to 2.7 ps sigma over the corners without the edge replicas and is 2.5 to 3.4 ps with them, because the two replicas' own mismatch moves P4 against the reference (RXDLL line mismatch budget, section 2). The trim reach on the slow side at ss (10.2 ps) falls 0.7 ps short of four sigma plus the nominal error there (10.9 ps), against 1.8 ps before, and the static offset's share stays open (doc/notes/vcdl_stage-trim-reach-ss.md). The bench does not measure supply sensitivity, noise or power, and trim_f is held at vdd/2 in every run.
