# RXDLL lock range and wire-load sensitivity

The delay line locks when each stage takes T/8, so a band covers reference frequencies from 1/(8 d) at vlo to 1/(8 d) at vhi, where d is the stage delay. The tune bench drives the four-stage line through phase buffers, loads every phase with its distribution wire and a lane's four samplers (one sampler_load) and stage 4 with a load stage, with two edge-replica stages in front of stage 1, as the IP does, and reads d as a quarter of the delay from the replica reference (pref) to P4 rising. vctrl is swept over four points from vlo to vhi in each of the eight bands, with every trim at vdd/2.

Every figure below comes from the schematic (no layout exists), in the tune runs of the sign-off run of revision 88f5061 (`.ci/run` on a clean clone), at the corner named with each table. The tables were made by doc/make_band_tables.py from that run's folder (`python3 doc/make_band_tables.py build/signoff/rxdll`), which reads tune_data.csv and command.log of each corner. In section 1, f at vlo and f at vhi are the two end points of each band's sweep at wire_scale 1.

## 1 Lock range per band

### tt_0p70v_25c

The band ranges at tt_0p70v_25c with vctrl from 0.279 V to 0.379 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 2.554 | 3.892 |
| 1 | 2.096 | 3.210 |
| 2 | 1.701 | 2.613 |
| 3 | 1.478 | 2.274 |
| 4 | 1.183 | 1.819 |
| 5 | 1.069 | 1.645 |
| 6 | 0.954 | 1.466 |
| 7 | 0.878 | 1.350 |

### ss_0p665v_125c

The band ranges at ss_0p665v_125c with vctrl from 0.265 V to 0.360 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 1.892 | 2.696 |
| 1 | 1.502 | 2.143 |
| 2 | 1.186 | 1.694 |
| 3 | 1.014 | 1.450 |
| 4 | 0.797 | 1.138 |
| 5 | 0.715 | 1.021 |
| 6 | 0.634 | 0.904 |
| 7 | 0.581 | 0.828 |

### ff_0p735v_m40c

The band ranges at ff_0p735v_m40c with vctrl from 0.293 V to 0.398 V are given in the next table.

| Band | f at vlo (GHz) | f at vhi (GHz) |
|---:|---:|---:|
| 0 | 3.486 | 5.635 |
| 1 | 2.993 | 4.867 |
| 2 | 2.527 | 4.130 |
| 3 | 2.249 | 3.684 |
| 4 | 1.852 | 3.040 |
| 5 | 1.697 | 2.786 |
| 6 | 1.531 | 2.515 |
| 7 | 1.423 | 2.337 |

The band whose lock point lies nearest vmid, and vctrl at that point, are given for each target frequency in the next table.

| Target (GHz) | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---:|---:|---:|---:|
| 1.6 | band 4, 0.351 V | band 1, 0.283 V | band 7, 0.322 V |
| 2.0 | band 2, 0.320 V | band 1, 0.341 V | band 6, 0.352 V |
| 2.4 | band 1, 0.314 V | band 0, 0.328 V | band 4, 0.351 V |

## 2 Wire-load sensitivity

### tt_0p70v_25c

The figures at tt_0p70v_25c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.878 | 0.874 | -0.004 |
| f_high_ghz (GHz) | at least 2.4 | 3.892 | 3.745 | -0.147 |
| overlap_pct (%) | at least 10 | 53.5 | 53.0 | -0.5 |
| kv_spread |  | 1.334 | 1.343 | +0.009 |
| band at 2.0 GHz |  | 2 | 2 | none |
| vctrl at 2.0 GHz (V) |  | 0.320 | 0.324 | +0.004 |

### ss_0p665v_125c

The figures at ss_0p665v_125c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 0.581 | 0.577 | -0.003 |
| f_high_ghz (GHz) | at least 2.4 | 2.696 | 2.588 | -0.109 |
| overlap_pct (%) | at least 10 | 36.4 | 35.8 | -0.6 |
| kv_spread |  | 1.060 | 1.070 | +0.011 |
| band at 2.0 GHz |  | 1 | 0 | -1 |
| vctrl at 2.0 GHz (V) |  | 0.341 | 0.292 | -0.050 |

### ff_0p735v_m40c

The figures at ff_0p735v_m40c with the two wire loads are given in the next table.

| Figure | Limit | wire_scale 1 | wire_scale 2 | Change |
|---|---|---:|---:|---:|
| f_low_ghz (GHz) | at most 1.6 | 1.423 | 1.418 | -0.004 |
| f_high_ghz (GHz) | at least 2.4 | 5.635 | 5.448 | -0.187 |
| overlap_pct (%) | at least 10 | 66.6 | 66.2 | -0.4 |
| kv_spread |  | 1.380 | 1.382 | +0.003 |
| band at 2.0 GHz |  | 6 | 6 | none |
| vctrl at 2.0 GHz (V) |  | 0.352 | 0.354 | +0.001 |

The doubled wire load slows every band, and the fast end of the range moves most. The slow end barely moves. The wire load does not switch with the band code, so adjacent bands lie closer together and the least overlap changes by under 1 %. The figures of each margin at both loads are in the tables above.

The tune bench makes its trim run at single wire load alone, so the trim slope and range and the rise time at the far end of the P4 wire are not measured with doubled wire.

Against the tables of revision 65f26cb (the first line) the rebuilt line with its edge replicas and a ladder below binary weights (Cb0, Cb1 and Cb2 of 3.2, 7.1 and 16.0 fF over 3.3 fF fixed) covers a narrower span, because its steps are evened out (doc/notes/vcdl_stage-window-overlap-ss.md).
