# averager: common-mode rest point at ss cold and ff hot

## 1 Observation

The rest point of the mean trim against vdd/2 (row eq_common_mode, -10 to +10 mV) was missed at two crossings of the equaliser check (`make crossings`, bench eqcheck, schematic). The figures are given in the next table, beside the locked corners' range from the sign-off run.

| Corner | cm_rest_mv | cm_gain | Status |
|---|---|---|---|
| ss_0p665v_m40c | +15.9 | 0.37 | missed |
| ff_0p665v_125c | -20.0 | 0.45 | missed |
| ss_0p665v_125c_rc085 | +3.1 | 0.33 | met |
| ff_0p735v_m40c_rc115 | -3.1 | 0.53 | met |
| locked corners (sign-off run) | +0.7 to +4.2 | | met |

## 2 Reading

In the eq_cm run every trim started 40 mV above vdd/2 (with a 20 mV step on one pair) and was sampled before each update. At ss and -40 C the mean fell 32.9, 26.7, 22.5, 20.0, 18.5, 17.6 and 17.0 mV above vdd/2, so it levels off near +16 mV. At ff, 0.665 V and 125 C it fell 40.3, 13.2, -2.0, -9.8, -14.0, -16.4 and -18.7 mV, and is still falling towards -20 mV. The eq_skew run, which starts from the preset at vdd/2, drifted to the same side at each crossing: +15.7 mV after six updates at ss cold, -20.0 mV at ff hot. Two runs from opposite sides agree, so the rest point is a property of the circuit, not of the fit.

Short copies of the eq_cm deck with the first averager's inner nodes saved gave the levels during the second phi2 pulse in the next table.

| Corner | mean bus (V) | tail_c (V) | foot_c (mV) |
|---|---|---|---|
| ss_0p665v_m40c | 0.149 | 0.080 | 7.7 |
| ff_0p665v_125c | 0.141 | 0.164 | 8.0 |
| ss_0p665v_125c_rc085 | 0.118 | 0.141 | 10.5 |
| ff_0p735v_m40c_rc115 | 0.200 | 0.138 | 6.0 |

The tail device and its half-width sink copy work with only 70 to 200 mV across them at every crossing. The difference between the bus and tail_c does not by itself sort the passing crossings from the failing ones.

## 3 Likely cause

The rest point is where the mirrored trim-side current of each common-mode pair equals the 2.5 uA sink copy on the mean bus. The tail and the sink both run near the edge of saturation at unequal drain voltages, so their ratio moves with process and temperature, and because the pair's gm is low a small ratio error becomes a large offset in the trims. The readings above do not yet show which device sets the offset at each crossing, so a DC sweep of one averager's common-mode path at ss_0p665v_m40c and ff_0p665v_125c is the next step. A likely fix puts the tail and the sink at matched, larger drain voltages, for example with a cascode or a mean bus held above 0.2 V. The block was not changed here. At ff hot the common-mode drift is also what cancels the long-interval update (see eq_clockgen-crossing-hot-window.md).

## 4 After the window keeper and the output switches

The crossings were run again at revision 77ab833 (doc/crossings.md). cm_rest_mv was +12.3 mV at ss_0p665v_m40c (still missed), -9.1 mV at ff_0p665v_125c (met, 0.9 mV inside), -0.2 mV at ss_0p665v_125c_rc085 and -4.6 mV at ff_0p735v_m40c_rc115. With the bench's phases driven by the IP's phase buffers into the IP's loads (revision 97ae8aa) it was +12.4 mV at ss_0p665v_m40c and -10.03 mV at ff_0p665v_125c, so both crossings miss again. The common-mode pull was not changed, and both misses stay on the pending list under corner_crossings.
