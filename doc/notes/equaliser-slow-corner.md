# Equaliser: weak update at the slow corner

## 1 What was seen

In the sign-off run (`signoff run signoff/rxdll.toml`, bench eqcheck, schematic) the trim that ends a 5 ps short interval moved by +0.22 mV an update at ss_0p665v_125c, where it must fall by at least 1 mV. The trim that ends the long interval rose by only 1.18 mV. At tt_0p70v_25c the two moved by -5.17 and +7.56 mV, and at ff_0p735v_m40c by -13.65 and +18.41 mV.

## 2 Cause

The dvvc's gain was 1.06 mV/ps at ss, 2.85 at tt and 3.89 at ff. The charging source and the pmos steering pairs of the dvvc run from a 0.665 V supply at 125 C with little headroom, so the charge per picosecond falls. The common-mode path, whose gain changes less, then dominates the small differential update and leaves the sum of the eight moves at +4.7 mV.

## 3 Fix

Not fixed yet. This is the first recorded attempt at the row eq_short_interval at ss. The dvvc's charging path needs headroom at the slow corner (a shorter steering stack or an nmos sink path), and its gain should be made flat over corners, which also serves the jitter row at ff.
