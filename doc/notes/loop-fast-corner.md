# Closed loop: bandwidth and jitter at the fast corner

## 1 What was seen

The sign-off run (`signoff run signoff/rxdll.toml`, bench loop, schematic) locked at all three corners. At ff_0p735v_m40c the bandwidth was 65.4 MHz (limit 20 to 50 MHz) and the deterministic jitter of the worst phase 1.68 ps (limit 1.5 ps). At tt_0p70v_25c the figures were 49.0 MHz and 0.80 ps, and at ss_0p665v_125c 34.2 MHz and 1.17 ps.

## 2 Cause

The decay per cycle was 0.815 at ff against 0.858 at tt and 0.898 at ss. With the first-order relation 1 - a = Icp K (T/2) / C, the pump bench's currents (about 200 uA at ff, 191 uA at tt) and the corner's capacitor (15 % low at ff), the loop's decay implies an effective line gain K of about 6.3 /V at ff and 6.0 /V at tt. The tune bench reads 4.0 to 4.5 /V between the window edges, so the line's gain in the loop is about 1.4 times what the bandwidth budget assumed, and the low capacitor at ff adds the rest. The equaliser's update gain follows the dvvc's gain, 3.9 mV/ps at ff against 2.9 at tt (eqcheck bench), so each update moves P4 further at ff and the main loop's correction of it shows as jitter on every phase.

## 3 Fix

Not fixed yet. This is the first recorded attempt at the bandwidth and jitter rows at ff. The next step is to scale Icp with the line's gain (for example a pump reference that tracks the starved current) and to make the equaliser's charging current track the period, so that its update gain is flat over corners.
