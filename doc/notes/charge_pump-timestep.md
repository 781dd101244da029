# Charge pump: time step stalled at the first switching edge

## 1 Observation

The pump bench stopped with "Timestep too small" at the first rising edge of up (0.43 ns) and, once that was cured, at a 20 ps step of the held vctrl (21 ns). Both runs had a largest step of 20 ps and the default tolerances.

## 2 Cause

The net charges in these FinFET models are around 1e-16 C, below the default charge tolerance of 1e-14 C, so the truncation error estimate was unreliable at fast edges after long steps.

## 3 Fix

The pump bench sets chgtol=1e-17 with trap integration. A tighter reltol (1e-4) also cured the stall, but it broke the operating point at ff and -40 C, so it is not used. The bench no longer steps vctrl or en inside a run, because a 20 ps step of the held vctrl still stalled one run after the pump's switches were widened. Other decks that contain the pump and take long steps may need the same option.
