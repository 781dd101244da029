# vctrl_window: window comparators

## 1 Design

Two continuous-time comparators compare vctrl with vlo and vhi from the loop filter's divider. Each is a differential pair with nmos inputs and a pmos mirror load, followed by a common-source stage and an inverter that square the output. The tails (two single-fin units at l=40n) copy a diode fed through 100 kohm from vdd, which carries about 4 uA. The common-source stage is a copy of one load side (64 pmos instances at l=320n) into one unit of the reference, so it balances when the pair's output sits at the diode level of the mirror and the comparator trips at its divider level.

Each input is 128 single-fin instances at l=40n and each load side 64 single-fin instances at l=320n, written m=N. The repeated instances average the threshold offset, and the long loads keep their share of it below the inputs' share. The offsets measured over ten seeds are given in doc/mismatch_budget_loop.md. The block contains 19 transistor lines.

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

The 10 mV step is about twice the measured offset sigma of one comparator, so these readings show the polarity of the flags and that each trips within 10 mV of its level without mismatch. The trip points over ten seeds, from a DC sweep of vctrl, are given in doc/mismatch_budget_loop.md, section 3. With an inverter in place of the common-source stage the pair's sigma over those ten seeds was 5.93 mV at tt, 6.02 mV at ss and 5.88 mV at ff, and without mismatch the trip points lay up to 3.9 mV inside vlo and 6.9 mV inside vhi at ss (see the note "Window comparator: trip points inside the window"). With the common-source stage the window bench of the sign-off run of revision 65f26cb (seeds 1 to 20, schematic) reads trips within 0.12 mV of vlo and vhi at every corner and a pair sigma of 4.34 to 4.41 mV (datasheet, section 3.6). The response time and the supply current were not measured.
