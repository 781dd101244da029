# charge_pump: current-steering charge pump

## 1 Design

The pump steers a 200 uA source and a 200 uA sink either into vctrl or into a dump node. The 20 uA drawn from ibias by the bias block is turned round in a pmos mirror and sets the sink bias vbn, and the sinks (four instances of 20 fins, l=40n) copy it ten times. The sources (four instances of 36 fins, l=40n) are biased by a servo. Sources and sinks are built from four instances to halve their offset. The pmos switches have 48 fins to keep the sources near saturation at ss, where only 0.19 V remains above vhi.

A replica of one quarter (one source and one sink instance with always-on switches) sits at the replica node rep. The servo amplifier drives vbp until rep equals vctrl, so up and dn currents match wherever vctrl lies. A unity-gain follower holds the dump node at vctrl, so a source or sink sees the same drain voltage in both states. Over the corners the window of vctrl spans 0.265 to 0.398 V, and an nmos pair alone runs in weak inversion at the bottom of that range. The servo and the follower therefore each have an nmos and a pmos input pair in parallel on the same output. The servo and follower draw 140 uA besides the pump current. The capacitors on vbp (0.5 pF) and on dump (1 pF) are split equally between vdd and vss, so a supply step from zero leaves both near mid-rail and the sources are not switched off at start-up.

Each steering pair is driven from nand(up, en) or nand(dn, en) through one inverter on one phase and an always-on pass gate of matched delay on the other. The last stages are skewed so that each pair makes before it breaks. The pull-down of the dn output driver (Nn_dg, 3 fins) trims the net switching charge by about 0.15 fC a fin. Any change to the switch sizes needs this trim repeated. The block contains 72 transistors.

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

The pump bench drives the pump from the bias block and the detector, and reads its current on an ammeter in series with vctrl. The bias block's ieq output carries 28 fins of mirror gates at l=40n, the load of the four dvvc and four averagers in the IP. In the hold cases one detector edge leaves up or dn on, vctrl is held at vlo, vmid or vhi from the loop filter's divider, and the current is averaged over the last 40 % of 3 ns. The aligned case runs ref and fb together at 2 GHz, and qnet_fc is the mean charge a cycle. The start-up case begins with every node at 0 V except vctrl, which floats on the filter at vmid, and holds en low for 20 ns. settle_ns is the time after which vbp, vbn and dump stay within 5 mV of their values at the end of the run, and drift_mv is the change of vctrl over the run. Every other case starts its operating point from a nodeset on ibias, icp and vbn, taken from the operating point of the bench's first deck, because Newton's iteration from 0 V found no solution at ss and -40 C for about one vctrl value in ten. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml pump` at each corner.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| icp_up_ua at vlo, vmid, vhi | 187.9, 191.4, 193.7 | 171.8, 177.7, 181.4 | 196.9, 200.0, 202.2 |
| icp_dn_ua at vlo, vmid, vhi | 188.3, 191.9, 194.2 | 171.3, 177.6, 181.2 | 197.5, 200.7, 202.9 |
| match_pct, worst of the three | 0.261 | 0.261 | 0.381 |
| qnet_fc, aligned | -0.023 | -0.058 | -0.051 |
| settle_ns, en low | 3.33 | 5.42 | 2.46 |
| drift_mv, en low, 20 ns | 0.14 | 0.14 | 0.19 |

The match is within the 1 % of the static phase error budget and the net charge within 0.1 fC a cycle at every corner. The pump current falls by 11 % from ff to ss at vmid and rises by 3 % to 6 % from vlo to vhi.

The leakage into vctrl with en low is not measured at a held vctrl by the sign-off run. Development runs recorded in the note "Charge pump: leakage into vctrl with en low" gave 1.0 nA at vmid and 3.1 nA at vhi at ss, which sets the droop of the capacitor in standby. The recovery of the servo after the bias block has been disabled was not measured.
