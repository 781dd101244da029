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
| Nb0, Nb1, Nb2 | band switches | 6, 12, 24 | 20 |

Many fins on the internal nodes up and dn share their charge with the output as a switch opens, which makes the delay depend on the input edge rate (doc/notes/vcdl_stage-drain-fins.md). The stage therefore carries three times the current and load of the first design: each output has a fixed 2.5 fF and band capacitors of 4.2, 8.4 and 16.8 fF, switched to vss. A band bit high adds its capacitor, so band code 0 is the fastest. The floor and trim currents do not follow vctrl, and their share holds K near 4 /V over the window, where the starvers alone fall from about 25 to 12 /V. Weak cross-coupled keepers hold the outputs complementary. The stage has 30 transistor lines and 664 instances.

The replicas draw about 0.28 mA a stage at tt, which the first design's half-size replicas did not. The stage loads vctrl with 28.6 fF (small-signal, tt, 0.32 V), so the line adds about 0.11 pF to the 2.1 pF filter capacitor, against 7 fF in the first design. Each trim net carries 2.3 fF of gate (0.45 fF before) beside the averager's 100 fF.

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

The tune bench runs four stages with their phase buffers, distribution wires and sampler loads, and one buffer input on each output of stage 4 as in the IP, with vctrl swept over the window (vlo to vhi) in every band and both trims at vdd/2. The stage delay is a quarter of the delay from the replica reference to P4 rising. The gain is K = -d ln(delay) / d vctrl over the lower and upper thirds of the window in each band. The trim figures come from a second run at the 2 GHz lock point, in which trim_r of the first stage alone is moved and the shift of P4 is read. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml tune --corner CORNER`, which runs both wire loads, at revision dd4c1de.

| Figure | tt 1x | tt 2x | ss 1x | ss 2x | ff 1x | ff 2x |
|---|---:|---:|---:|---:|---:|---:|
| f_low_ghz (at most 1.6) | 0.880 | 0.866 | 0.588 | 0.576 | 1.403 | 1.393 |
| f_high_ghz (at least 2.4) | 4.205 | 4.031 | 2.950 | 2.818 | 6.002 | 5.789 |
| overlap_pct (at least 10) | 43.4 | 46.2 | 15.4 | 19.2 | 63.0 | 65.4 |
| K, least over bands (/V) | 3.39 | 3.37 | 3.31 | 3.37 | 3.53 | 3.49 |
| K, greatest over bands (/V) | 4.34 | 4.45 | 3.83 | 3.63 | 4.94 | 4.95 |
| kv_spread (at most 1.45) | 1.280 | 1.319 | 1.157 | 1.077 | 1.400 | 1.419 |
| 2 GHz point nearest vmid (band, vctrl) | 2, 0.316 V | 2, 0.322 V | 1, 0.336 V | 1, 0.344 V | 6, 0.351 V | 6, 0.353 V |
| trim_ps_per_mv at vdd/2 | 0.217 | | 0.135 | | 0.184 | |
| trim_slow_ps | 15.2 | | 10.2 | | 14.0 | |
| trim_fast_ps | 26.1 | | 17.2 | | 23.2 | |

Every tune row is met at every corner and wire load. kv_spread at ff is 1.419 with every wire load doubled, close to the limit of 1.45, because the long vctrl devices are steeper at -40 C. K lies between 3.31 and 4.95 /V over the corners. At 2 GHz the band search of rxdll_ctrl stops at band 3 at tt (the fastest band that is late at vmid), not at band 2, whose lock point lies nearest vmid, and the loop bench presets band 3, where K is higher over the decay (doc/notes/vcdl_stage-loop-bandwidth.md). With the 2.1 pF filter the closed loop meets every row that the first line met, at 36.5, 27.2 and 49.4 MHz at tt, ss and ff (loop bench, revision dd4c1de). The tune deck carried two stage-4 dummies a side until revision 15772ce, which gave 19.3 % overlap at ss (doc/notes/vcdl_stage-band-overlap-ss.md).

The untrimmed interval error under mismatch is 2.0 to 2.7 ps sigma over the corners (RXDLL line mismatch budget, section 3). The trim reach on the slow side at ss (10.2 ps) covers four sigma of it at that corner (8.2 ps) but not, in addition, stage 1's share of the nominal error (doc/notes/vcdl_stage-drain-fins.md) and of the static offset (doc/notes/vcdl_stage-trim-reach-ss.md). The bench does not measure supply sensitivity, noise or power, and trim_f is held at vdd/2 in every run.
