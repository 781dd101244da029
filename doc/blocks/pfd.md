# pfd: phase-frequency detector

## 1 Design

The detector has two identical dynamic halves, one clocked by ref and one by fb, and a shared reset gate. In each half a node (xu or xd) is precharged high while its clock is low and rst is low, and the next rising clock edge pulls the second node (yu or yd) low, so up or dn rises through an output inverter. The output stays high until reset, which makes the detector tri-state between edges. rst is a single complex gate, not(en and (yu or yd)), so it rises when up and dn are both high and discharges both precharged nodes. The reset overlap is set by the gate delays of this loop, and no delay element is added.

Every device is written as single-fin instances, because the detector's own offset is static phase error with no gain in between. The devices inside the halves and the reset gate are four instances each (twice the first design's fins), and the output inverters (3 pmos and 2 nmos instances) drive the 4-fin nand inputs of the charge pump. The clocked inputs are two single-fin lines each, so ref and fb each carry 4 fins of gate as every phase does. The two halves are identical, because any difference in their delay becomes static phase error. A 1 Gohm resistor holds each of the three stack nodes that float while the detector is idle (rs_p, up_m, dn_m), because the kit's models have no junction leakage and the operating point at ss and -40 C found no solution without them. The block contains 26 transistor lines.

en low holds rst high, so up and dn are low and both halves are cleared. en must rise before the first ref edge that is meant to count. If it rises together with that edge the edge is lost, and the first fb edge gives a long dn pulse.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ref | in | reference, ref_fb from its phase buffer |
| fb | in | feedback, P4 |
| en | in | low clears the detector |
| up | out | fb is late, raises vctrl |
| dn | out | fb is early, lowers vctrl |
| vdd, vss | supply | 0.7 V |

## 3 Results

The pump bench drives ref and fb from ideal 2 GHz pulses with 20 ps edges through two inverters each, and the detector drives the charge pump with vctrl held at vmid. Each case runs 12 periods and is read over the last 8. The gain ratio is the smaller of the two one-sided slopes of the mean pump current at fb 2 ps late and 2 ps early (each against the aligned case) over the slope across 20 ps late to 20 ps early, so a dead zone on either side reads near 0. The figures in the next table come from the schematic at revision ff2a8ea, `signoff sim signoff/rxdll.toml pump` at each corner and with `--at temp=-40` at ss.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ss, -40 C | ff_0p735v_m40c |
|---|---:|---:|---:|---:|
| overlap_ps, up and dn both high, aligned | 20.25 | 27.05 | 22.95 | 15.88 |
| iavg_late_ua, fb 20 ps late | 8.146 | 7.515 | 7.422 | 8.550 |
| iavg_early_ua, fb 20 ps early | -8.030 | -7.469 | -7.318 | -8.432 |
| iavg_late_small_ua, fb 2 ps late | 0.9999 | 0.8780 | 0.8378 | 1.059 |
| iavg_early_small_ua, fb 2 ps early | -0.8392 | -0.7864 | -0.7197 | -0.8848 |
| gain_ratio_2ps (row detector_small_offset, 0.8 to 1.25) | 1.104 | 1.099 | 1.041 | 1.114 |

The late and early currents at 20 ps agree within 1.4 % at tt and ff, 0.6 % at ss and 1.4 % at ss and -40 C. The gain at 2 ps is 4 to 11 % above the gain across 20 ps, so the detector has no dead zone, and the reset overlap (16 to 27 ps, against 20 to 35 ps with 2-fin devices) needs no added delay. The small-offset currents include the aligned case's own +0.05 uA (the pump's net charge of about +0.025 fC a cycle), and the gain ratio takes each slope against it.

The detector's share of the static phase error under 20 mV sigma on its own devices is 0.83 ps sigma at tt over ten seeds, against 2.12 ps with 2-fin devices (doc/mismatch_budget_loop.md, section 2, run C, with the pump's earlier steering drive). The hold cases of the pump bench show that one ref edge or one fb edge alone leaves up or dn high for 3 ns. Its behaviour with inputs of different frequency was not measured.
