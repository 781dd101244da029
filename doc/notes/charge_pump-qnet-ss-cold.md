# Charge pump: net switching charge at ss and -40 C out of limits

## 1 Observation

With the mismatch fix, the aligned case of the pump bench gave a net charge of -0.050 fC at ss_0p665v_125c and +0.165 fC at ss with temp -40 (row pump_qnet_ss_cold, limit 0.1 fC), +0.012 fC at tt_0p70v_25c and -0.025 fC at ff_0p735v_m40c. The spread between ss hot and ss cold is 0.215 fC, more than the 0.2 fC between the limits, so no single trim holds both.

## 2 Cause

Not found. The old pump had about 0.15 fC between ss hot and cold. Restoring the old steering drive (0.237 fC) and halving the source count (0.20 fC) did not narrow the spread. The old detector moved the ss figure by +0.14 fC, so the detector's edges take part. The dump follower's offset against vctrl (1.6 mV hot, 0.2 mV cold at ss) is too small to explain it.

## 3 Status

Open. The trim is the pull-up of the dn output driver (Np_dg m=7 instead of 8), which moved the net charge by +0.04 fC at tt and +0.06 fC at ss. A fourth pull-down instance (Nn_dg m=4 at l=24n) moved it by +0.16 to +0.18 fC, too far for tt.
