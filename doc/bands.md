# RXDLL lock range and wire-load sensitivity

The delay line locks when each stage takes T/8, so a band covers reference frequencies from 1/(8 d) at vlo to 1/(8 d) at vhi, where d is the stage delay. The tune bench drives the four-stage line through phase buffers, loads every phase with its distribution wire and a lane's four samplers (one sampler_load) and stage 4 with two further buffer inputs on each output, as the IP does, and reads d as a quarter of the delay from the replica reference (pref) to P4 rising. vctrl is swept over four points from vlo to vhi in each of the eight bands, with every trim at vdd/2.

Every figure below comes from the schematic (no layout exists), in the tune runs of the sign-off run of revision 65f26cb (`.ci/run` on a clean clone), at the corner named with each table. The tables were made by doc/make_band_tables.py from that run's folder (`python3 doc/make_band_tables.py build/signoff/rxdll`), which reads tune_data.csv and command.log of each corner. In section 1, f at vlo and f at vhi are the two end points of each band's sweep at wire_scale 1.

## 1 Lock range per band

### tt_0p70v_25c

The band ranges at tt_0p70v_25c with vctrl from 0.279 V to 0.379 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 2.792 | 4.359 |
| 1 | 2.174 | 3.424 |
| 2 | 1.740 | 2.750 |
| 3 | 1.472 | 2.330 |
| 4 | 1.241 | 1.964 |
| 5 | 1.099 | 1.739 |
| 6 | 0.976 | 1.544 |
| 7 | 0.886 | 1.401 |

### ss_0p665v_125c

The band ranges at ss_0p665v_125c with vctrl from 0.265 V to 0.360 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 2.053 | 2.989 |
| 1 | 1.559 | 2.279 |
| 2 | 1.227 | 1.796 |
| 3 | 1.027 | 1.502 |
| 4 | 0.861 | 1.258 |
| 5 | 0.757 | 1.106 |
| 6 | 0.670 | 0.977 |
| 7 | 0.606 | 0.883 |

### ff_0p735v_m40c

The band ranges at ff_0p735v_m40c with vctrl from 0.293 V to 0.398 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 4.065 | 6.582 |
| 1 | 3.283 | 5.379 |
| 2 | 2.691 | 4.439 |
| 3 | 2.317 | 3.836 |
| 4 | 1.973 | 3.272 |
| 5 | 1.764 | 2.929 |
| 6 | 1.576 | 2.620 |
| 7 | 1.440 | 2.395 |

The band whose lock point lies nearest vmid, and vctrl at that point, are given for each target frequency in the next table.

| Target (GHz) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---:|---:|---:|---:|
| 1.6 | band 4, 0.334 V | band 2, 0.330 V | band 7, 0.315 V |
| 2.0 | band 3, 0.345 V | band 1, 0.326 V | band 6, 0.342 V |
| 2.4 | band 2, 0.349 V | band 0, 0.303 V | band 5, 0.356 V |

## 2 Wire-load sensitivity

### tt_0p70v_25c

The figures at tt_0p70v_25c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.886 | 0.872 | -0.014 |
| f_high_ghz (GHz) | at least 2.4 | 4.359 | 3.887 | -0.472 |
| overlap_pct (%) | at least 10 | 50.6 | 59.2 | +8.6 |
| kv_spread |  | 1.063 | 1.066 | +0.003 |
| band at 2.0 GHz |  | 3 | 2 | -1 |
| vctrl at 2.0 GHz (V) |  | 0.345 | 0.322 | -0.023 |

### ss_0p665v_125c

The figures at ss_0p665v_125c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.606 | 0.595 | -0.011 |
| f_high_ghz (GHz) | at least 2.4 | 2.989 | 2.663 | -0.326 |
| overlap_pct (%) | at least 10 | 31.4 | 42.6 | +11.2 |
| kv_spread |  | 1.206 | 1.182 | -0.024 |
| band at 2.0 GHz |  | 1 | 0 | -1 |
| vctrl at 2.0 GHz (V) |  | 0.326 | 0.286 | -0.040 |

### ff_0p735v_m40c

The figures at ff_0p735v_m40c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 1.440 | 1.424 | -0.016 |
| f_high_ghz (GHz) | at least 2.4 | 6.582 | 5.896 | -0.685 |
| overlap_pct (%) | at least 10 | 62.7 | 68.6 | +5.9 |
| kv_spread |  | 1.089 | 1.092 | +0.003 |
| band at 2.0 GHz |  | 6 | 6 | none |
| vctrl at 2.0 GHz (V) |  | 0.342 | 0.346 | +0.004 |

Doubling the wire load slows every band, and the fast end of the range moves most. At ss the margin of f_high_ghz above 2.4 GHz falls from 0.59 to 0.26 GHz, the smallest margin of the range. The slow end barely moves, and the margin of f_low_ghz below 1.6 GHz grows slightly at every corner. At ff it rises from 0.16 to 0.18 GHz. The wire load does not switch with the band code, so adjacent bands lie closer together and the least overlap rises at every corner, to between 42.6 % and 68.6 %. kv_spread changes by less than 0.03.

The tune bench makes its trim run at single wire load alone, so the trim slope and range and the rise time at the far end of the P4 wire are not measured with doubled wire.

Against the earlier tables, which had one buffer input on stage 4, every band is slower by 3 to 4 % at its fast end, and the 2 GHz lock point lies 3 to 6 mV higher in vctrl.
