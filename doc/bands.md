# RXDLL lock range and wire-load sensitivity

The delay line locks when each stage takes T/8, so a band covers reference frequencies from 1/(8 d) at vlo to 1/(8 d) at vhi, where d is the stage delay. The tune bench drives the four-stage line through phase buffers, loads every phase with its distribution wire and four sampler loads, and reads d as a quarter of the delay from the replica reference (pref) to P4 rising. vctrl is swept over four points from vlo to vhi in each of the eight bands, with every trim at vdd/2.

Every figure below comes from the schematic (no layout exists), in the sign-off run `signoff run signoff/rxdll.toml`, bench tune, at the corner named with each table. The tables were made by doc/make_band_tables.py from that run's folder (`python3 doc/make_band_tables.py build/signoff/rxdll`), which reads tune_data.csv and command.log of each corner. In section 1, f at vlo and f at vhi are the two end points of each band's sweep at wire_scale 1.

## 1 Lock range per band

### tt_0p70v_25c

The band ranges at tt_0p70v_25c with vctrl from 0.279 V to 0.379 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 2.900 | 4.520 |
| 1 | 2.237 | 3.527 |
| 2 | 1.779 | 2.816 |
| 3 | 1.500 | 2.376 |
| 4 | 1.261 | 1.996 |
| 5 | 1.114 | 1.764 |
| 6 | 0.988 | 1.564 |
| 7 | 0.896 | 1.418 |

### ss_0p665v_125c

The band ranges at ss_0p665v_125c with vctrl from 0.265 V to 0.360 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 2.123 | 3.089 |
| 1 | 1.598 | 2.338 |
| 2 | 1.250 | 1.833 |
| 3 | 1.042 | 1.528 |
| 4 | 0.871 | 1.275 |
| 5 | 0.766 | 1.119 |
| 6 | 0.677 | 0.987 |
| 7 | 0.612 | 0.891 |

### ff_0p735v_m40c

The band ranges at ff_0p735v_m40c with vctrl from 0.293 V to 0.398 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 4.262 | 6.855 |
| 1 | 3.403 | 5.569 |
| 2 | 2.776 | 4.572 |
| 3 | 2.377 | 3.930 |
| 4 | 2.015 | 3.342 |
| 5 | 1.798 | 2.985 |
| 6 | 1.603 | 2.665 |
| 7 | 1.462 | 2.431 |

The band whose lock point lies nearest vmid, and vctrl at that point, are given for each target frequency in the next table.

| Target (GHz) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---:|---:|---:|---:|
| 1.6 | band 4, 0.331 V | band 2, 0.325 V | band 7, 0.312 V |
| 2.0 | band 3, 0.341 V | band 1, 0.320 V | band 6, 0.339 V |
| 2.4 | band 2, 0.343 V | band 0, 0.295 V | band 5, 0.352 V |

The bands overlap at every corner, so 1.6 to 2.4 GHz is covered without a gap. The least overlap of adjacent bands, in per cent of the narrower band's range, is given in section 2. At ss the 2.4 GHz point lies in band 0, the fastest band, and at ff the 1.6 GHz point lies in band 7, the slowest, so these two corners set the ends of the range.

## 2 Wire-load sensitivity

Every local net carries 0.15 fF of wire load, and the distribution wire of each phase is scaled with it. The tune bench was rerun with every wire load doubled (wire_scale 2). The trim figures are read on the first stage at the 2 GHz lock point, so its band and vctrl are listed with them.

### tt_0p70v_25c

The figures at tt_0p70v_25c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.896 | 0.882 | -0.014 |
| f_high_ghz (GHz) | at least 2.4 | 4.520 | 4.015 | -0.505 |
| overlap_pct (%) | at least 10 | 48.6 | 57.8 | +9.1 |
| kv_spread |  | 1.073 | 1.058 | -0.015 |
| band at 2.0 GHz |  | 3 | 2 | -1 |
| vctrl at 2.0 GHz (V) |  | 0.341 | 0.318 | -0.023 |
| trim_ps_per_mv (ps/mV) |  | 0.185 | 0.236 | +0.052 |
| trim_slow_ps (ps) |  | 18.2 | 22.5 | +4.2 |
| trim_fast_ps (ps) |  | 24.0 | 27.1 | +3.1 |
| p4_rise_ps (ps) |  | 14.9 | 25.4 | +10.4 |

### ss_0p665v_125c

The figures at ss_0p665v_125c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.612 | 0.600 | -0.011 |
| f_high_ghz (GHz) | at least 2.4 | 3.089 | 2.742 | -0.347 |
| overlap_pct (%) | at least 10 | 29.0 | 40.9 | +11.9 |
| kv_spread |  | 1.203 | 1.183 | -0.020 |
| band at 2.0 GHz |  | 1 | 1 | none |
| vctrl at 2.0 GHz (V) |  | 0.320 | 0.338 | +0.018 |
| trim_ps_per_mv (ps/mV) |  | 0.170 | 0.143 | -0.027 |
| trim_slow_ps (ps) |  | 17.7 | 14.7 | -3.0 |
| trim_fast_ps (ps) |  | 21.7 | 18.9 | -2.9 |
| p4_rise_ps (ps) |  | 23.5 | 42.4 | +19.0 |

### ff_0p735v_m40c

The figures at ff_0p735v_m40c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 1.462 | 1.444 | -0.018 |
| f_high_ghz (GHz) | at least 2.4 | 6.855 | 6.102 | -0.753 |
| overlap_pct (%) | at least 10 | 60.4 | 67.3 | +6.9 |
| kv_spread |  | 1.135 | 1.108 | -0.026 |
| band at 2.0 GHz |  | 6 | 6 | none |
| vctrl at 2.0 GHz (V) |  | 0.339 | 0.344 | +0.005 |
| trim_ps_per_mv (ps/mV) |  | 0.234 | 0.224 | -0.010 |
| trim_slow_ps (ps) |  | 22.3 | 21.5 | -0.8 |
| trim_fast_ps (ps) |  | 26.9 | 25.9 | -0.9 |
| p4_rise_ps (ps) |  | 9.9 | 15.9 | +6.1 |

Doubling the wire load slows every band, and the fast end of the range moves most. At ss the margin of f_high_ghz above 2.4 GHz halves, from 0.69 to 0.34 GHz. The slow end barely moves, and the margin of f_low_ghz below 1.6 GHz grows slightly at every corner. At ff it rises from 0.14 to 0.16 GHz and remains the smallest margin of the range. The wire load does not switch with the band code, so adjacent bands lie closer together and the least overlap rises at every corner, to between 41 % and 67 %. kv_spread changes by less than 0.03.

The trim slope and range follow the lock point more than the wire load. At tt the 2 GHz point moves from band 3 to band 2 at a lower vctrl, and the slope rises from 0.185 to 0.236 ps/mV. At ss the point stays in band 1 at a higher vctrl, and the slope falls to 0.143 ps/mV with a range of 14.7 ps slower and 18.9 ps faster. The 20 to 80 % rise time at the far end of the P4 wire grows by 62 % to 81 %, to 42.4 ps at ss.
