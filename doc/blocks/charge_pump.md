# charge_pump: current-steering charge pump

## 1 Design

The pump steers a source and a sink of about 190 uA (tt) either into vctrl or into a dump node. The 20 uA drawn from ibias by the bias block is turned round in a pmos mirror and copied four times into the sink diode, which sets the sink bias vbn. The sinks (164 single-fin instances at l=160n) copy the diode (64 of the same instance) 2.56 times. The sources (295 single-fin instances at l=160n) are biased by a servo. These counts are 2.5 % above 160 and 288, which holds the first design's pump current at ss, where the loop bandwidth has the least margin. Every device whose offset reaches the up-down match is written as repeated single-fin instances (m=N), which the mismatch model treats as N instances of 20 mV each. The sources and sinks run at half the width over length of the first design's l=40n devices, so each instance carries more current at a lower gm/I and its offset moves the current less. The pmos switches have 48 fins to keep the sources near saturation at ss.

A full-size replica (one source and one sink of the same instance counts, with always-on switches of the same size) sits at the replica node rep. The servo amplifier drives vbp until rep equals vctrl, so up and dn currents match wherever vctrl lies. A unity-gain follower holds the dump node at vctrl, so a source or sink sees the same drain voltage in both states. Over the corners the window of vctrl spans 0.265 to 0.398 V, and an nmos pair alone runs in weak inversion at the bottom of that range. The servo and the follower therefore each have an nmos and a pmos input pair in parallel on the same output. The replica draws the pump current again, and the servo, follower and reference mirror draw about 240 uA besides. The capacitors on vbp (0.5 pF) and on dump (1 pF) are split equally between vdd and vss, so a supply step from zero leaves both near mid-rail and the sources are not switched off at start-up.

Each steering pair is driven from nand(up, en) or nand(dn, en) through one inverter on one phase and an always-on pass gate of matched delay on the other (2 instances, whose phase leads the inverter's by 1 to 2.7 ps). Each phase then passes a middle stage and a last stage. The last stage is the same on all four switch gates (8 pmos and 6 nmos instances), so the two gates of a pair have edges of the same shape, and the current of each pair moves across at the crossing of one rising and one falling edge. The width of the current pulse then depends on the sum of a rising and a falling delay in both pairs alike, and not on the ratio of pmos to nmos strength. The middle stage is skewed, so it delays only the edge that turns a switch off and each pair makes before it breaks. It rises fast on the up side (5 pmos, 3 nmos instances) and falls fast on the dn side (3 nmos, 2 pmos instances). The dn side's smaller middle stage sets the net switching charge, and any change to the drive or the switch sizes needs it checked again. The nand stacks' internal nodes (up_m, dn_m) float while en is low and each has a 100 Mohm resistor to vss, which stands in for the junction leakage that the kit's models lack. The block contains 65 transistor lines.

en low steers both currents into the dump node and parks the pump. The bias block's own en is a power-down and must rise well before the pump is enabled, because the servo has no current without it.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| up, dn | in | detector outputs, up raises vctrl |
| en | in | low parks the pump |
| ibias | in | reference, 20 uA sunk by the bias block's icp |
| vctrl | inout | control voltage on the loop filter |
| vdd, vss | supply | 0.7 V |

## 3 Results

The pump bench drives the pump from the bias block and the detector, and reads its current on an ammeter in series with vctrl. The bias block's ieq output carries 28 fins of mirror gates at l=40n, the load of the four dvvc and four averagers in the IP. In the hold cases one detector edge leaves up or dn on, vctrl is held at vlo, vmid or vhi from the loop filter's divider, and the current is averaged over the last 40 % of 3 ns. The aligned case runs ref and fb together at 2 GHz, and qnet_fc is the mean charge a cycle. The start-up case begins with every node at 0 V except vctrl, which floats on the filter at vmid, and holds en low for 20 ns. settle_ns is the time after which vbp, vbn and dump stay within 5 mV of their values at the end of the run, and drift_mv is the change of vctrl over the run. Every other case starts its operating point from a nodeset on ibias, icp and vbn, taken from the operating point of the bench's first deck, because Newton's iteration from 0 V found no solution at ss and -40 C for about one vctrl value in ten. The figures in the next table come from the schematic at revision ff2a8ea, `signoff sim signoff/rxdll.toml pump` at each corner and with `--at temp=-40` at ss.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| Figure | tt_0p70v_25c | ss_0p665v_125c | ss, -40 C | ff_0p735v_m40c |
|---|---:|---:|---:|---:|
| icp_up_ua at vlo, vmid, vhi | 188.7, 192.4, 194.9 | 169.9, 176.5, 180.4 | 173.6, 176.6, 178.4 | 198.7, 202.0, 204.6 |
| icp_dn_ua at vlo, vmid, vhi | 189.5, 193.2, 195.5 | 170.2, 176.9, 180.7 | 174.4, 177.3, 178.9 | 199.9, 203.1, 205.4 |
| match_pct, worst of the three | 0.438 | 0.227 | 0.515 | 0.571 |
| qnet_fc, aligned | +0.027 | +0.018 | +0.024 | +0.031 |
| settle_ns, en low | 0.78 | 1.44 | 5.87 | 1.12 |
| drift_mv, en low, 20 ns | 1.05 | 0.89 | 0.55 | 1.43 |

The match is within the 1 % of the static phase error budget and the net charge within 0.1 fC a cycle at every corner and at ss with temp -40 (rows pump_match_ss_cold and pump_qnet_ss_cold). The net charge spans only 0.013 fC over the four cases, because both steering pairs cross over at edges of the same shape (see the note "Charge pump: net switching charge at ss and -40 C out of limits"). The pump current at vmid is within 0.7 % of the first design's at tt and ss and 1.0 to 1.2 % above it at ff. It falls by 13 % from ff to ss at vmid and rises by 3 % to 6 % from vlo to vhi. vctrl drifts by 0.5 to 1.4 mV during the 20 ns start-up with en low, against 0.14 to 0.19 mV with the first design.

Under 20 mV sigma on every transistor instance of the pump, detector and bias, the static phase error has a sigma of 1.22 ps at tt, 1.57 ps at ss and 1.15 ps at ff over ten seeds (run D, revision 25a6dfa), against 41 ps, 45 ps and 15 ps for the first design. The figures by device group are in doc/mismatch_budget_loop.md.

The leakage into vctrl with en low is not measured at a held vctrl by the sign-off run. Development runs recorded in the note "Charge pump: leakage into vctrl with en low" gave 1.0 nA at vmid and 3.1 nA at vhi at ss, which sets the droop of the capacitor in standby. The recovery of the servo after the bias block has been disabled was not measured.
