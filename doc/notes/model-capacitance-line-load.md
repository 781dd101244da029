# Model: filter capacitance without the line's load on vctrl

## 1 Observation

The model bench took the capacitance C on vctrl from the pump deck, where vctrl floats on the filter under a held up current. That deck holds the filter, the pump's output and the window comparators, but no delay line. On the transistor loop trace at ff with the 2.1 pF filter, vctrl moved 0.915 of the model's Icp/C per unit of phase error (203.0 uA over 1.793 pF), and 0.978 with the first line (plan review, DR-47). The same C sets every bandwidth of the model bench and the loop shaping of the random jitter estimate.

## 2 Cause

In the IP the line hangs the gates of every starver and bias replica on vctrl, 192 fins at l=120n a stage, and the top level adds a wire. While the line runs, the starvers' drains swing, so the charge that these gates draw from vctrl depends on the switching as well as on vctrl. Measured with the line running at 2 GHz at the model's 2 GHz lock point, the load is 0.10 pF at ss and 0.17 pF at ff, 4 to 9 % of C. It rises with vctrl by about 0.75 fF/mV at tt and 1.1 fF/mV at ff, and it moves by less than 1 % between bands (development runs of model.measure_line_load at revision 3737c2f, schematic).

## 3 Fix

The model's C is now the pump deck's figure plus the line's load. benches/vctrl_load.sp runs rxdll_line from spice/rxdll.sp on the forwarded clock with the IP's phase loads and steps vctrl by 10 mV across the lock point. The load is the change of the mean charge drawn from vctrl over one period before and one after the step, over the change of vctrl (doc/blocks/model.md, section 2.1). The model bench measures it at its 2 GHz lock band and vctrl and logs the line's share of C. The loop bench passes no lock point, so there it is measured at vmid in the fastest band. The run adds 6 to 14 CPU s to each bench, 4 to 6 % of the model bench.

Against the transistor trace the fix holds where the phase error is large. In the ff loop bench at revision 6bc2134 (2.05 pF, schematic) the bench's fit of vctrl's step against the error (measure.control_slope) reads 0.998 to 1.005 of the model's Icp/C over the first 8 to 16 held cycles (27.9 to 2.4 ps). Over all 31 held cycles vctrl_slope_ratio reads 1.0382, because the transistor loop's vctrl steps further per ps of error as the error shrinks. Fitted over eight cycles at a time, the slope is 1.00 of Icp/C between 28 and 5 ps and 1.20 to 1.25 below 4 ps. A capacitance cannot make that excess, because the line's load grows slightly as vctrl nears the lock point, which would lower the slope. It comes from the charge delivered per ps of error at short pulses or from where vctrl is sampled against the pump's pulses, and its cause was not looked into further. The model's pump delivers its held current, so its Icp/C cannot follow it, and the row model_vctrl_slope stays missed at ff.

At ss the eight-cycle fits read 0.96 to 0.98 above 11 ps and 1.08 to 1.13 between 10 and 4 ps, and the whole record reads 0.9918. The large-error part lies below 1 while vctrl is 25 to 45 mV under the lock point. There the line's load is smaller than at vmid, which would raise the slope, so the shortfall does not come from C either. The pump's current at that vctrl was not measured.

## 4 Re-centring

With the line's load in C the model's bandwidths fall by about the line's share, more at ff than at ss, so the spread from the slowest ss case to the fastest ff case narrows from about 2.45:1 to 2.31:1. The filter was set where the worst low and the worst high lie at equal ratios inside 20 and 50 MHz. The bandwidths from each step are given in the next table (schematic block runs, model bandwidths from the model bench, loop figures from the loop bench at 2 GHz).

| Filter | Revision | Estimator | Model, ss lowest (MHz) | Model, ff highest (MHz) | Loop, ff at 2 GHz (MHz) |
|---|---|---|---:|---:|---:|
| 2.1 pF | 3737c2f | median | 19.41 | 44.81 | not run |
| 1.95 pF | f55c727 | median | 20.74 | 48.15 | 47.15 |
| 2.1 pF | 3737c2f block runs, model-only sweep | fit | 20.02 | 46.79 | not run |
| 2.03 pF | 190ee52 | fit | 20.68 | 48.36 | 49.35 |
| 2.05 pF | 6bc2134 | fit | 20.49 | 47.91 | 48.91 |

The 1.95 pF filter centred the model's extremes under the median estimator of the model's decay. The least-squares fit that replaced it (doc/notes/loop-bandwidth-median.md) reads the model's steps faster, so a model-only sweep of C on the block runs of 3737c2f (Icarus alone, C scaled with cap_spread, not a bench) moved the centre to 2.03 pF. There the ff loop bench read 49.35 MHz, above the model's fastest ff case, which left the bandwidth row 1.3 % from 50 MHz against 3.4 % for the model's ss case above 20 MHz. The filter is 2.05 pF, which centres the model's slowest ss case against the transistor loop's ff run.

Every extreme case of the model lies at a window edge (ss at 1.6 GHz in band 1 at 0.272 V, ff at 2.0 GHz in band 7 at 0.370 V), where the line's load differs from its value at the 2 GHz lock point by the slopes of section 2. It is smaller at the low ss case and larger at the high ff case, so the model's single C errs towards the limits at both ends.

## 5 Results

The figures of the model bench and the loop bench with the 2.05 pF filter are given in the next table (`signoff sim signoff/rxdll.toml model --corner CORNER` and `signoff sim signoff/rxdll.toml loop --corner CORNER`, revision 6bc2134, schematic). Bandwidths of the model bench come from the model over 1.6 to 2.4 GHz and every band used, and the loop bench's from the transistor deck at 2 GHz and its model of the same release.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| model bench C, line's share (pF) | 2.1926, 6.16 % | 2.4669, 4.16 % | 1.9222, 8.91 % |
| model bw_low_mhz | 26.44 | 20.49 | 31.30 |
| model bw_high_mhz | 35.84 | 24.12 | 47.91 |
| loop bench C, line's share (pF) | 2.1769, 5.48 % | 2.4569, 3.77 % | 1.9178, 8.70 % |
| loop bw_mhz, transistors | 37.03 | 23.36 | 48.91 |
| loop model_bw_mhz | 37.39 | 26.27 | 48.29 |
| agreement_pct | 9.33 | 14.66 | 5.31 |
| vctrl_slope_ratio | 1.0178 | 0.9918 | 1.0382 |
| model bench cpu_s, of it the line load run | 199.1, 8.3 | 224.0, 12.6 | 266.8, 12.7 |

The model's slowest case lies 2.45 % above 20 MHz and the ff loop run 2.2 % below 50 MHz. The bandwidth rows are met at every corner. model_vctrl_slope is met at tt and ss and missed at ff (section 3). At tt the ratio is 0.99 over the first 8 to 16 held cycles and rises to 1.19 below 3 ps, as at ff. The loop bench measures the line's load at vmid, which lies inside the span of vctrl over the held decay at every corner. At the model bench's tt lock point (0.3549 V) the load is 0.016 pF larger, which would put tt's ratio near 1.025.
