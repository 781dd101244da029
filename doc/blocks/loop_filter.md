# loop_filter: loop capacitor, preset and window divider

## 1 Design

The loop filter is a single 2.05 pF capacitor on vctrl. In the IP the running line adds 0.10 to 0.17 pF of gate load on the same net, and with it and the pump's fixed current the capacitor places the loop's bandwidth over the corners, the frequency range and the bands inside 20 to 50 MHz, with the model's slowest ss case and the transistor loop's ff run at equal ratios inside the two limits (doc/notes/model-capacitance-line-load.md). A transmission gate (pmos 32 fins, nmos 16 fins, both l=40n) connects vctrl to vmid while preset is high. The long channel keeps its off leakage low, because vctrl must hold on the capacitor through standby. A minimum-length inverter (l=20n) drives the gate's pmos side from preset.

A divider of four resistors makes the window levels, which are given in the next table as fractions of vdd. Its ratios do not depend on res_spread.

| Level | Fraction of vdd | At 0.70 V |
|---|---:|---:|
| vhi | 0.5414 | 0.379 V |
| vmid | 0.4700 | 0.329 V |
| vlo | 0.3986 | 0.279 V |

The half window of 0.0714 vdd is set by the line's gain, so that each band spans about 1.5:1 in frequency. The divider totals 8.75 kohm and draws 80 uA at 0.7 V. This current is set by preset settling, because the divider's own source resistance at vmid (about 2.2 kohm) dominates the time constant with the filter capacitor. Scaling the four resistors together trades divider current against settling time in proportion. The block contains 4 transistors, all in the preset switch and its inverter.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| vctrl | inout | control voltage, the capacitor's top plate |
| preset | in | high connects vctrl to vmid |
| vlo, vmid, vhi | out | window levels, to vctrl_window and the preset switch |
| vdd, vss | supply | 0.7 V |

## 3 Results

The pump bench reads the divider levels from the first point of a short transient, and its start-up case leaves vctrl floating on the capacitor at vmid with every other node at 0 V, preset low and the pump parked, for 20 ns. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml pump` at each corner (the levels are the bench's divider line in command.log).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| vlo (V) | 0.2790 | 0.2651 | 0.2930 |
| vmid (V) | 0.3290 | 0.3126 | 0.3455 |
| vhi (V) | 0.3790 | 0.3600 | 0.3979 |
| drift_mv, vctrl over 20 ns (2.5 pF, revision f97895b) | 0.14 | 0.14 | 0.19 |

The drift contains the start-up of the pump's bias and is not a measure of standby droop. Preset settling is not measured by the sign-off run. Development runs recorded in the note "Loop filter: preset too slow with a 20 uA divider" gave 24 ns at tt and 34 ns at ss for vctrl to come from 0 V to within 1 % of vmid with the earlier 2 pF capacitor. With 2.05 pF the time constant, and so the settling time, is 2.5 % longer (about 25 ns at tt and 35 ns at ss, scaled from those runs, not simulated). The bandwidth that the capacitor sets is a figure of the loop bench.
