# model: vctrl slope at tt and ff with the edge replicas

## 1 Observation

The loop bench at tt (`signoff sim signoff/rxdll.toml loop --corner tt_0p70v_25c -j 1`, schematic, revision 2520eee with the merges of bw-done and cap-done) misses model_vctrl_slope (0.98 to 1.02): vctrl steps 0.0899 mV per ps of phase error on transistors against 0.0879 mV/ps from the model's Icp/C, a ratio of 1.0233. The model's filter is 2.2070 pF, of which 0.1494 pF (6.77 %) is the line's load measured in band 0 at vmid (0.329 V), while the loop runs in band 3 near 0.349 V. At ff the loop bench on the same revision reads 1.0484 (0.1086 against 0.1036 mV/ps, 0.2089 pF of line load, 10.66 % of 1.9599 pF, measured in band 0 at 0.3455 V while the loop runs in band 6 near 0.351 V), and at ss 1.0030 (0.1157 pF, 4.67 %). Every other row of the line's list is met at tt and ff; loop_spacing (1.405 ps at ff) stays on the pending list.

With all seven stages of the line on vctrl (revision 0fa69db) the ratio at tt was 1.0296 with 0.2096 pF of line load, and with xs6 and xs5 at vdd/2 it fell to 1.0233 with 0.1494 pF, so the error grows with the line's load on vctrl.

## 2 Cause

The model takes the line's gate load in the fastest band at vmid, and the loop runs in another band and at another vctrl, where the transistors draw less charge from vctrl per volt: a ratio of 1.0233 means the model's capacitance is about 2.3 % (0.05 pF) too large for the loop's operating point. The dependence of the line's load on band and vctrl was not measured here.

## 3 Fix

Not in the line's files: the load measurement of the model's capacitance (benches/model.py and benches/vctrl_load.sp) can run in the band and at the lock point of the loop's preset. The line already takes its two edge-shaping stages off vctrl.
