# vctrl_window: window comparators

## 1 Design

Two continuous-time comparators compare vctrl with vlo and vhi from the loop filter's divider. Each is a differential pair with nmos inputs and a pmos mirror load, followed by two inverters that square the output. The tails (nfin 2, l=40n) copy a diode fed through 100 kohm from vdd, which carries about 4 uA.

Each input is eight instances of one fin and each load four instances of one fin at l=160n. The repeated instances average the threshold offset, and the long loads keep their share of it low. The offset estimated from the operating point is about 12 mV sigma at every corner, and the systematic trip points lie within 1 mV of vlo and vhi. The block contains 59 transistors.

The outputs are asynchronous to every clock, so the logic must read them through synchronisers.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| vctrl | in | control voltage |
| vlo, vhi | in | window levels from loop_filter |
| below | out | high while vctrl is below vlo |
| above | out | high while vctrl is above vhi |
| vdd, vss | supply | 0.7 V |

## 3 Results

The pump bench holds vctrl on a source at 10 mV below vlo, at vmid and at 10 mV above vhi, and reads both flags at the end of a short transient. The readings in the next table come from the schematic, `signoff sim signoff/rxdll.toml pump`, and were the same at tt_0p70v_25c, ss_0p665v_125c and ff_0p735v_m40c. The bench counts the readings that differ from this table as window_flag_errors, which the row pump_window_flags holds at 0.

| vctrl | below | above |
|---|---:|---:|
| vlo - 10 mV | 1 | 0 |
| vmid | 0 | 0 |
| vhi + 10 mV | 0 | 1 |

The 10 mV step is less than one sigma of the estimated offset, so these readings show the polarity of the flags and that each trips within 10 mV of its level without mismatch. The exact trip points, the offset, the response time and the supply current were not measured by the sign-off run. The offset estimate and the systematic trip points come from the operating points of development runs recorded in the note "Window comparator: offset of the first cut".
