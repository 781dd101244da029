# Model: slow-corner bandwidth with the rebuilt line and the 2.35 pF filter

## 1 Observation

With the rebuilt line of revision 63a6d77 on the present benches and the 2.35 pF filter, the model bench (`signoff sim signoff/rxdll.toml model --corner CORNER`, model fitted to the schematic's block runs) gave the bandwidths in the next table. model_bandwidth_low_ss and model_bandwidth_low are missed at ss, where the first line gave 20.59 MHz.

| Corner | Revision | Lowest (MHz) | Highest (MHz) | Lowest case |
|---|---|---:|---:|---|
| tt_0p70v_25c | 63a6d77 line on 6368ef7 | 22.99 | 29.74 | 1.6 GHz, band 3 at 0.308 V |
| ss_0p665v_125c | 63a6d77 line on 6368ef7 | 18.22 | 22.18 | 1.6 GHz, band 1 at 0.282 V |
| ff_0p735v_m40c | 15772ce with 2.35 pF | 28.56 | 43.38 | 2.4 GHz, band 3 at 0.312 V |

The tt and ss runs used the tune deck with two stage-4 dummies a side, and the ff run the deck with one (15772ce). The ff run needed the standby fix of doc/notes/model-standby-first-step.md.

## 2 Cause

The pump current is fixed (178 uA at ss, 191 uA at tt, 200 uA at ff) and the filter capacitor follows cap_spread, so the bandwidth follows the line's gain at each lock point. The rebuilt line's gain K is 3.3 to 3.8 /V at ss and 3.5 to 4.9 /V at ff (tune bench), and the line puts about 0.11 pF of gate on vctrl (28.6 fF a stage, doc/blocks/vcdl_stage.md). Against the first line's sign-off run (revision bf8e591) the lowest case of every corner fell by 12 to 17 % and the highest by 4 to 11 %. The spread from the slowest ss case to the fastest ff case is 2.38 to 1, against the 2.5 to 1 that 20 to 50 MHz allows, so a fixed capacitor can centre it with about 2 % to spare at each end.

## 3 Fix

The filter capacitor is 2.1 pF (spice/loop_filter.sp). With it the model bench at revision 15772ce gave 20.32 to 24.45 MHz at ss and 32.00 to 49.06 MHz at ff, and at revision dd4c1de 25.39 to 33.70 MHz at tt. The lowest ss case is 1.6 % above 20 MHz and the highest ff case 1.9 % below 50 MHz. The ff loop bench at 2 GHz reads 49.4 MHz (doc/notes/vcdl_stage-loop-bandwidth.md, section 4). A pump current that tracks the line's gain over temperature would widen both margins, and it is not built.

The 2.1 pF filter went out of the IP with the rebuilt line at revision b13bbce, and the filter is 2.35 pF again (doc/notes/vcdl_stage-loop-bandwidth.md, section 5).
