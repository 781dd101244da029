# pfd: phase-frequency detector

## 1 Design

The detector has two identical dynamic halves, one clocked by ref and one by fb, and a shared reset gate. In each half a node (xu or xd) is precharged high while its clock is low and rst is low, and the next rising clock edge pulls the second node (yu or yd) low, so up or dn rises through an output inverter. The output stays high until reset, which makes the detector tri-state between edges. rst is a single complex gate, not(en and (yu or yd)), so it rises when up and dn are both high and discharges both precharged nodes. The reset overlap is set by the gate delays of this loop, and no delay element is added.

Every device in the halves and the reset gate has 2 fins. The output inverters (3 pmos and 2 nmos fins) drive the 4-fin nand inputs of the charge pump. The two halves are identical, because any difference in their delay becomes static phase error. The block contains 22 transistors.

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

The pump bench drives ref and fb from ideal 2 GHz pulses with 20 ps edges through two inverters each, and the detector drives the charge pump with vctrl held at vmid. Each case runs 12 periods and is read over the last 8. The gain ratio is the smaller of the two one-sided slopes of the mean pump current at fb 2 ps late and 2 ps early (each against the aligned case) over the slope across 20 ps late to 20 ps early, so a dead zone on either side reads near 0. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml pump` at each corner.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| overlap_ps, up and dn both high, aligned | 25.67 | 34.83 | 19.85 |
| iavg_late_ua, fb 20 ps late | 7.942 | 7.353 | 8.253 |
| iavg_early_ua, fb 20 ps early | -7.959 | -7.408 | -8.396 |
| iavg_late_small_ua, fb 2 ps late | 0.8083 | 0.6628 | 0.8187 |
| iavg_early_small_ua, fb 2 ps early | -0.9019 | -0.8989 | -0.9936 |
| gain_ratio_2ps (row detector_small_offset, 0.8 to 1.25) | 1.075 | 1.054 | 1.072 |

The late and early currents at 20 ps agree within 0.2 % at tt, 0.8 % at ss and 1.7 % at ff. Both are 3 to 4 % above the held pump current of the same corner times 20/500. The gain at 2 ps is 5 to 8 % above the gain across 20 ps on both sides, so the detector has no dead zone, and the reset overlap (20 to 35 ps) needs no added delay. The overlap at ss is well under the 80 ps assumed in the static phase error budget (RXDLL architecture, section 3).

The hold cases of the pump bench show that one ref edge or one fb edge alone leaves up or dn high for 3 ns. The offset of the detector alone and its behaviour with inputs of different frequency were not measured.
