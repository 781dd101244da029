# eqcheck: time step too small at the start, ff with passives 15 % high

## 1 What was seen

After the equaliser check was given the IP's phase buffers and loads (DR-18), its run at the crossing ff_0p735v_m40c_rc115 (`python3 benches/crossings.py --bench eqcheck`, revision 97ae8aa) stopped in both decks at 96.5 ps with "Timestep too small ... trouble with node ieq". The three locked corners and the other three crossings ran.

## 2 Cause

The deck starts from zero with uic and a 4 ps step cap under trap. ieq is a diode node fed by an ideal 5 uA source, with only gate capacitance on it, and in the first 100 ps the phase buffers and their loads switch for the first time. Copies of the failing deck, each run to 3 ns, showed that only the time step and the method matter: an initial condition of 0.3 V on ieq, 0.15 fF or 1 fF on it, a 1 kohm in series with the source and a 50 ps ramp of the source all failed at 96 to 472 ps. Gear or a step cap of 2 ps or 1 ps ran through.

## 3 Fix

The step cap is 2 ps (benches/eqcheck.sp), which keeps trap, as the kit notes advise for ASAP7. At revision 607036a the crossing ran through and met its rows. The eq rows at the locked corners moved by at most 2 % against the runs with 4 ps (eq_long_interval at ff 17.02 against 17.37 mV, eq_short_interval at ss -0.8546 against -0.8514 mV; `signoff sim` at revision 8234fc7 against the sign-off run of 607036a). eqcheck now costs about 470 CPU s a corner, against about 310 s with 4 ps (doc/cpu_budget.md).
