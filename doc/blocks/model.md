# model: model bench, parameter fit and random jitter estimate

## 1 Design

The model bench (benches/model.py) measures every analog block at one corner, writes the real-number model's parameter file, compiles the model with rxdll_ctrl in Icarus and runs its scenario testbench (model/tb_model.sv). It is a command bench with every block in its cell list, so each sign-off corner fits its own model from that corner's netlists. The block runs reuse the decks and functions of the tune, pump, eqcheck and clocks benches with shorter stimulus. The random jitter estimate (benches/jitter.py) runs inside the same command, and the arithmetic of the fit and the budget is in benches/modelfit.py with its tests.

A figure printed by the bench comes from the model where it names a lock time, a cycle count or a bandwidth, and from the schematic where it names a block figure. The random jitter is an estimate from simulated sensitivities and device noise.

## 2 Parameters

Each parameter is measured at the corner by the run given in the next table. Times are in seconds and currents in amperes in the file.

| Parameter | Run | Measurement |
|---|---|---|
| tune_v_I, tune_d_B_I | tune deck, every band at four vctrl points from 1.4 half windows below vmid to 1.4 above | a quarter of the pref to P4 delay |
| trim_range | tune deck, trim_r1 at 0.2 vdd, mid-range and 0.8 vdd at the 2 GHz lock point | the smaller of the two reaches |
| icp_up, icp_dn | pump deck, one detector edge held, vctrl on a source at vmid | mean current over the last 40 % of 3 ns |
| qnet, pfd_overlap | pump deck, aligned 2 GHz inputs, three cycles after three | mean charge and up-and-down overlap a cycle |
| leak | pump deck with en low, vctrl on a source at vlo, vmid and vhi | the source's current; the largest, with its sign |
| vlo, vmid, vhi | pump deck operating point | the loop filter's divider |
| preset_tau | pump deck, preset high, vctrl released 50 mV below vlo | fit of the settling from 60 % to 10 % |
| eq_gain, eq_offset, eq_cm, eq_cycles | eqcheck deck, one interval 5 ps long and every trim 40 mV high, 10.4 ns | differential trim move per ps times the trim's ps per mV; the untouched trims' differential move; the common-mode approach; phi2's spacing |
| inwin_window, early_offset | clocks deck, P4 swept from -24 to +24 ps of ref in 4 ps steps, one offset a cycle | the narrower half of the inwin run; the early threshold |
| div_delay | the same clocks run | ckp crossing to clk_div rising |
| cap | pump deck with vctrl floating on the filter and one detector edge holding up, after the bias has settled from zero; line deck (benches/vctrl_load.sp) with the line running at 2 GHz in the 2 GHz lock band and vctrl stepped by 10 mV across the lock point | mean pump current over vctrl's slope, 0.15 to 0.65 ns after the edge, plus the line's load on vctrl (section 2.1) |
| trim_slope | the tune runs of trim_range | line delay per volt of trim_r1 at mid-range |
| trim_droop_v_I, trim_droop_rate_I | standby deck, the trims floating for 10 us, both trims of each averager from one level (0.2, 0.4, 0.6 and 0.8 vdd) | mean level and mean rate of change of each pair |
| trim_coupling | standby deck, the two trims of each averager floating from apart (0.2 and 0.8 vdd, 0.4 and 0.6 vdd, both orders) | the rate at which their difference closes beside the drift of the table, the largest of the four |
| trim_preset_tau | standby deck, the preset closing on trims at 0.2 vdd (averagers 1 and 2) and 0.8 vdd (3 and 4) | the slowest fit of the settling from 60 % to 10 % |

### 2.1 Capacitance on vctrl

The capacitance C that the model takes is the whole net's. The pump deck holds the filter, the pump's output and the window comparators' gates, and the line deck adds the line's own load. In the IP that load is the gates of the starvers and bias replicas (192 fins at l=120n a stage) and the top level's wire on vctrl. It depends on the switching of the starvers' drains and on vctrl, so it is measured with rxdll_line from spice/rxdll.sp running on the forwarded clock, with the IP's phase loads. The line is enabled after one period, vctrl steps from 5 mV below the lock point to 5 mV above it after four, and the run ends two periods later. The load is the change of the mean charge drawn from vctrl over one period before and one period after the step, over the change of vctrl (model.step_capacitance). The charge is integrated with the trapezoidal rule on the simulator's own time points, so the step-to-step ringing of trap on the held source cancels, and the mean current of the period before the step is taken out as leakage. The run fails unless P4 rises exactly once in each of the two periods. It adds 6 to 14 CPU s to the model bench, 4 to 6 % of its CPU.

The load measured in the model bench is given in the next table (`signoff sim signoff/rxdll.toml model --corner CORNER`, revision 6bc2134, 2.05 pF filter, schematic).

| Corner | Band, vctrl at 2 GHz | Pump deck (pF) | Line load (pF) | Line's share of C |
|---|---|---:|---:|---:|
| tt_0p70v_25c | 3, 0.3549 V | 2.0576 | 0.1350 | 6.16 % |
| ss_0p665v_125c | 1, 0.3349 V | 2.3642 | 0.1027 | 4.16 % |
| ff_0p735v_m40c | 6, 0.3509 V | 1.7509 | 0.1712 | 8.91 % |

The load rises with vctrl by about 0.75 fF/mV at tt and 1.1 fF/mV at ff, and moves by less than 1 % between bands (development runs of model.measure_line_load at revision 3737c2f). Between phases of the period the charge shift of a step varies by about 4 % of its mean at tt, which the loop averages over the line's eight switching events.

## 3 Cases

The model runs the cases in the next table. Every case fails the bench on an assertion, a missing RESULT or a missing end mark.

| Case | Frequencies | Figure |
|---|---|---|
| cold | 1.6, 2.0 and 2.4 GHz, and the frequencies at which the band picked there locks 5 % inside vmid and vhi, within 1.6 to 2.4 GHz | cold_lock_us, the worst |
| cold, 50.5 % duty | 1.6 and 2.4 GHz | cold_lock_us, the worst |
| cold, every trim at the low or the high end of its range | 1.6, 2.0 and 2.4 GHz | cold_lock_us, the worst |
| relock after 10 us of standby, trims near mid-range and near both ends | 1.6, 2.0 and 2.4 GHz | relock_cycles, standby_droop_mv |
| step of 40 ps after a cold lock | every cold frequency at 50 % duty | bw_low_mhz, bw_high_mhz |
| step of 40 ps, band and vctrl set | at 1.6, 2.0 and 2.4 GHz, the bands that lock nearest vlo and nearest vhi inside the window | bw_low_mhz, bw_high_mhz |
| long | 2.0 GHz, 20 us at 125 C and 5 us at the other corners | trim_max_share |
| start | 1.6 and 2.4 GHz, released at eight phases of ckp | wrong_start |

The bandwidth of a step is the -3 dB frequency of the sampled first-order loop whose decay a cycle is fitted by least squares as final + step a^n over the record, the first cycle left out (measure.step_decay and measure.bandwidth_3db). The standby of 10 us is the length the datasheet states. With the largest leakage measured (0.32 nA drawn out of vctrl at ss and vlo) the capacitor droops 1.4 mV over it, which moves the line by about 0.6 %.

A cold case with the trims at one end sets every trim to the end of its range as reset is released. Its lock time runs until the loop is locked, every trim is back inside its range and every interval is within 3 ps, and it is one of the cases of cold_lock_us. The model's preset pulls each trim to mid-range with the fitted trim_preset_tau, which the sequencer holds through the whole band search.

The relock case sets stage offsets that the trims cancel at 0.8, 0.4 and 0 of their range, with both signs, and checks that the intervals are within 3 ps before the standby. While the equaliser is stopped each trim drifts at the rate that the standby deck gave at its voltage, the two trims of a stage pull together with the fitted coupling, and the delay is held at the range's end. relock_cycles counts reference cycles from the wake until the loop is locked and every interval is within 3 ps. trim_droop_mv is the largest change of a trim over 10 us in the standby deck itself (schematic), over both runs.

The standby deck holds the four stages with their phase buffers and stage-4 dummies, the bias block and the whole equaliser, wired as in the IP. The line input is held in its stopped state (ref_p low) by kit inverters, vctrl and the band code sit at the 2 GHz lock point, and the clock generator starts parked with phi3 high. Its operating point does not converge with the FinFET models, so its three runs (trims together, trims apart, preset) start from zero with uic and are integrated with gear, because trap rings on the floating nodes over long steps. The lane samplers are left out, because they draw no current from a stopped phase.

## 4 Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is estimated from the line's impulse sensitivity and from device noise. The estimate covers the delay line's own devices. The input buffer, the phase buffers, the pump and the bias are not included.

The impulse sensitivity comes from one transient of the four-stage line at the 2 GHz lock point (benches/isf.sp), driven through ckin_buf from a kit inverter and 50 ohm, with the IP's phase buffers and stage-4 dummies. The phase buffers drive their wires without samplers, since they isolate the line from the lanes. Twenty kicks of 0.1 fC are placed on stage 2's output s2p, ten across its rising edge and ten across its falling edge, from 2.6 stage delays before the crossing to 1.2 after it in a fixed shuffled order. The shift of P4's and P0's edges against clean cycles gives four sensitivities: pull-up and pull-down, each on the edge's own path and on the complementary path through the keepers.

The device noise comes from .noise on one stage at the same band and vctrl (benches/noise.sp), with in_p high, in_n low and both outputs held at mid-rail, where the starved paths set the edges. The held outputs' noise currents are fitted as a flicker part A/f and a white part B. A source's slow noise reaches the edge through the integral of its sensitivity and its white noise through the integral of the sensitivity's square, spread over the sampled band. Every edge crosses two stages on its own path and two on the complementary one. The sum is shaped by the loop's high pass (1 - z^-1)/(1 - a z^-1), with a from the model's step at each frequency, and integrated from 1 MHz to 1 GHz or f_ref/2, whichever is lower. The sensitivities and the noise come from the 2 GHz lock point alone, and rj_ps is the worst over the loop responses and sampled bands of 1.6, 2.0 and 2.4 GHz.

At tt the flicker corner of the held outputs' noise lies near 0.7 MHz on the pull-up side and 0.35 MHz on the pull-down side, so the white part, which each cycle adds afresh, sets the estimate. The loop's high pass removes the slow part below its bandwidth and lifts the white part by a few percent near f_ref/2, so the worst case is the frequency with the fastest loop decay.

doc/phase_noise_tt.png shows the phase noise of P4 by source at tt, at 2.0 GHz, the kicked lock point. It is drawn by `make phasenoise`, which runs the bench at tt and then benches/plot_phase_noise.py on its jitter_sources.csv.

## 5 Results

The figures in the next table come from the sign-off run of revision 607036a (`make test` on a clean clone, 2.35 pF filter). Lock times, cycle counts and bandwidths come from the model, block figures and trim_droop_mv from the schematic, and rj_ps is the estimate of section 4.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| cold_lock_us, worst case | 0.409 | 0.3365 | 0.5415 |
| relock_cycles, worst case | 86 | 86 | 86 |
| bw_low_mhz | 27.41 | 20.63 | 34.40 |
| bw_high_mhz | 33.51 | 24.06 | 45.19 |
| rj_ps, estimate | 0.57 | 0.70 | 0.42 |
| standby_droop_mv over 10 us | 0.07 | 1.18 | 0.16 |
| trim_droop_mv over 10 us | 1.4 | 14.2 | 2.2 |
| leak_na, into vctrl | -0.017 | -0.320 | -0.032 |
| trim_max_share, long case | 0.017 | 0.029 | 0.022 |
| wrong_start | 0 | 0 | 0 |
| bands_used | 5 | 3 | 4 |
| icp_up_ua, icp_dn_ua at vmid | 191.4, 191.9 | 177.7, 177.6 | 200.0, 200.7 |
| eq_gain | 0.255 | 0.044 | 0.771 |
| preset_tau_ns | 6.39 | 8.50 | 4.46 |
| cap_pf | 2.35 | 2.70 | 2.00 |
| inwin_window_ps, early_offset_ps | 10.0, -2.0 | 14.0, -2.0 | 5.9, -2.0 |
| cpu_s of the bench | 443 | 392 | 484 |

Every case ran without an assertion failure at every corner. The cold starts with every trim at either end locked as fast as those from mid-range (the trim preset settles with 12.6 ns at tt, 16.4 ns at ss and 9.0 ns at ff, well inside the band search), so cold_lock_us is unchanged by them. relock takes 86 cycles at every corner, set by acquisition and lock qualification, since the averagers' output switches hold the trims in standby (doc/notes/model-standby-trim-droop.md). bw_low_mhz is 3.1 % above its limit at ss, with the 2.35 pF filter chosen in doc/notes/model-bandwidth-slow-corner.md. At ss only one band locks each frequency inside the window, so the window-edge steps repeat the search's band there. The tune sweep takes about half of it, and the three standby runs took 34 to 37 s in the run of revision 8c57b3d.

## 6 Fault

tests/faults/pump_mirror.patch removes two of the four devices of the bias block's icp mirror, which halves the pump current. In the sign-off run of revision 607036a the patched copy gave bw_low_mhz of 15.7 at tt, 13.1 at ss and 17.9 at ff, so model_bandwidth_low (at least 20 MHz) fails at every corner and the fault is caught.

## 7 Comparison with the transistor loop

The loop bench (benches/loop.py) compares the model with the transistors on the loop run's own phase step. Before the transistor deck runs, the same command measures the blocks that act while the equaliser is held and fits a model of that corner from them. It writes a partial parameter file that holds only these blocks, so the model fails if a case reaches a block that was left out. The runs are given in the next table.

| Parameter | Run |
|---|---|
| tune_v_I, tune_d_B_I | tune deck, the preset band B alone, seven vctrl points from 12 mV below the preset vctrl to 60 mV above it in 12 mV steps |
| icp_up, icp_dn, qnet, pfd_overlap | the model bench's pump runs, with vctrl held at the lock point that this table gives |
| leak, vlo, vmid, vhi, cap, preset_tau | the model bench's runs |

The loop bench passes no lock point to the capacitance run, so the line's load there is measured at vmid in band 0, the fastest band, in which the line runs at every corner.

The equaliser, the phase monitor and the divider are left out, because the loop run holds the equaliser in its preset during the decay and the model's logic stays in reset. preset_tau is measured although the case overwrites vctrl at the release, because the model reads it while its preset is asserted before then.

The model's step case is run with the preset band and vctrl, the step set to zero, no settling cycles and the equaliser held (+hold_eq=1), so it starts from the same state as the transistor deck at its release. Its first phase error is the model's own start error. Both responses are normalised as (e - e_final)/(e_0 - e_final), where e_final is the mean of the last 32 cycles of the transistor run and of the last 16 of the 100 model cycles. They are compared over the cycles that the transistor run holds the equaliser (31 at every corner). The model's bandwidth comes from the same cycles with the same least-squares decay fit as the transistor figure (measure.step_decay). agreement_pct is the larger of the bandwidths' difference in percent of the transistor bandwidth and the largest difference of the two normalised responses in percent of the step. The log of the bench holds both responses as a table, and loop_agreement.csv holds them in the run's folder.

The figures in the next table come from the loop bench in the sign-off run of revision 607036a (schematic, 2.35 pF filter). Bandwidths and start errors are given for the transistor run and the model.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| band, preset vctrl (V) | 3, 0.312 | 1, 0.287 | 6, 0.311 |
| start error, transistors and model (ps) | 42.12, 44.24 | 40.48, 44.41 | 40.15, 43.13 |
| bw_mhz, transistors | 36.56 | 24.11 | 46.59 |
| model_bw_mhz | 36.28 | 25.27 | 48.80 |
| bandwidth difference (%) | 0.78 | 4.81 | 4.74 |
| largest response difference (% of the step) | 2.52 | 4.03 | 0.72 |
| agreement_pct | 2.52 | 4.81 | 4.74 |
| CPU of the block runs and the model (s) | 48.5 | 46.9 | 75.5 |

The specification's limit of 20 % is met at every corner. The largest response difference falls on the first cycle at tt and ss, where the transistor error drops 2.5 and 4.0 % of the step further than the model's and the two then decay side by side (read from the tables in the bench's log; this run's responses were not plotted). The tune deck's line is slower than the IP's at the same vctrl, so the model starts 2.1 to 3.9 ps further from lock. At ff the responses agree within 0.72 %, and the 4.7 % between the bandwidths came from the median of successive step ratios over only 15 held cycles, on which the pump's kicks scatter the transistor figure. That estimator has since been replaced by the least-squares fit over 31 held cycles (doc/notes/loop-bandwidth-median.md).

The transistor bandwidth at ss fell from 27.26 MHz at revision 8c57b3d to 24.11 MHz at revisions dbca193 and 607036a, with the same main loop and the same model figure (25.27 MHz). The only change in the deck was the averagers' output switches and the window keeper, and the equaliser is held in its preset during the decay, so the cause was not found; the agreement improved from 7.30 to 4.81 %.
