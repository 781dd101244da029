# RXDLL datasheet

## 1 Design

RXDLL is the receive clock generator of a four-lane forwarded-clock receiver at 8 Gb/s per lane. The forwarded clock (ckp, ckn) enters ckin_buf, which drives a delay line of four differential current-starved stages (vcdl_stage) through two edge-replica stages, so that stage 1 sees a starved stage's edges, and stage 4 drives a load stage. The second replica's complementary output also drives the reference replica, so its delay cancels at the detector. The main loop (pfd, charge_pump and the 2.05 pF capacitor of loop_filter) sets the line to half a period by aligning the fourth stage's buffered output P4 with the buffered complementary reference ref_fb. The true and complementary outputs of the four stages give eight phases, P0 to P7, each driven to four lane samplers by its own phase_buffer. Every phase and ref_fb carries the same gate load.

A second loop equalises the eight intervals between adjacent phases. Each dvvc converts the two intervals that end at its stage's outputs into charge from a shared 40 uA source, during a window of two reference periods. The eight copy capacitors are shared on a mean bus, which then holds the charge of T/8. Each averager compares its stage's two interval charges with the mean bus and moves the stage's trims (trim_r for the edge family of a rising ckp, trim_f for the other), and a slow common-mode path pulls the mean trim to vdd/2. The equaliser updates once every eight reference periods, clocked by eq_clockgen from clk_div and retimed on P0. The review of the first loop found that this equaliser starts each interval on the complementary phase's falling edge, has little DC gain at ss and a window that halves at 125 C (doc/design_review.rst, DR-10 to DR-13 and DR-23). The window is mended by a keeper in eq_clockgen, and the averagers reach the trims only during phi2, so the trims hold in standby. The other repairs are not in the IP yet, and section 3 states what this costs in spacing.

Eight switched-capacitor load bands (band code 0 fastest) cover process and temperature, and vctrl covers the range within a band. vctrl_window flags vctrl below vlo or above vhi, the ends of the usable window. div4 divides the reference by four for the logic and never stops. phase_monitor samples P1 to P4 at the reference edge for band search, lock detection and harmonic-lock detection. bias mirrors the 20 uA input to the pump (icp) and the equaliser (ieq).

rxdll_ctrl (rtl/, SystemVerilog) runs on clk_div. After reset it holds vctrl at vmid, searches the bands from the fastest upwards, stops at the first band whose early-late sample reads late (or at band 7), releases the loop on a ckp edge, qualifies lock and then runs the equaliser. It steps the band once when the window comparator holds below or above for 8 cycles before lock, and treats a window flag or 4 cycles without inwin as loss of lock after it. A harmonic pattern held for 8 cycles restarts the search. Standby gates only the line and the detector, so clk_div keeps running and the band and vctrl are kept. doc/blocks/rxdll_ctrl.md gives the sequencer's states and counts.

## 2 Ports

The IP's ports are given in the next table.

| Port | Direction | Description |
|---|---|---|
| ckp, ckn | in | forwarded clock, rail-to-rail differential, 1.6 to 2.4 GHz. The spacing figures are for 50 % duty, and a duty error of ckp passes into the spacing |
| ibias | in | 20 uA from the chip's bias block, flowing into the pin |
| p0 to p7 | out | phases, P(k) at k T/8 plus the insertion delay (section 3.2) after the rising ckp crossing |
| clk_div | out | f_ref/4, clocks rxdll_ctrl, runs whenever ckp runs |
| rst_n | in | asynchronous reset of rxdll_ctrl, active low |
| cfg_clk | in | register bus clock |
| cfg_addr[2:0], cfg_wdata[7:0], cfg_we | in | register write, sampled on the rising edge of cfg_clk |
| cfg_rdata[7:0] | out | register read data |
| locked, cal_fail | out | status, clk_div domain |
| vdd, vss | supply | 0.7 V +/- 5 % |

The analog top level (spice/rxdll.sp, subcircuit rxdll) takes its controls from rxdll_ctrl on the pins in the next table.

| Pin | From rxdll_ctrl | Description |
|---|---|---|
| en | out | bias enable (power-down when low) |
| en_line | out | line and detector enable, captured on ckp |
| en_loop | out | detector and pump enable; low clears the detector and parks the pump |
| preset | out | high connects vctrl to vmid |
| band0 to band2 | out | load band code, 0 is the fastest |
| eq_en | out | equaliser clock enable; low holds every trim |
| eq_preset | out | high holds every trim at mid-range |
| early, inwin, harm | in | monitor flags, registered on the reference edge |
| below, above | in | vctrl outside the window |

## 3 Results

### 3.1 Specification rows

Every row of the specification and of the project's own configuration is given in the next table, as the sign-off run of revision 88f5061 reported it (`.ci/run` on a clean clone with an empty HOME, which calls `make test` and so `signoff run signoff/rxdll.toml`; verdict SIGNOFF OPEN, 50 of 60 spec items passed, both planted faults caught). Figures of the loop, mismatch, tune, pump, clocks, start, window and eqcheck benches come from the schematic, because no layout exists. Lock times, cycle counts and bandwidths of the model bench come from the real-number model fitted to the schematic's block runs at the same corner, and the random jitter is an estimate from simulated sensitivities and device noise. Met or missed is signoff's verdict. A row with 'at' values (the doubled wire load, the seeds of the mismatch bench) shows its worst value at each corner. Every row marked missed or not measured stands in signoff/pending with its reason.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Status |
|---|---|---:|---:|---:|---|
| lock_tt | at least 1 | 1 |  |  | met |
| lock | at least 1 | 1 | 1 | 1 | met |
| range_low | at most 1.6 GHz | 0.8783 | 0.5805 | 1.423 | met |
| range_high | at least 2.4 GHz | 3.892 | 2.696 | 5.635 | met |
| band_overlap | at least 10 % | 53.54 | 36.39 | 66.58 | met |
| range_low_wire2x | at most 1.6 GHz | 0.8743 | 0.5772 | 1.418 | met |
| range_high_wire2x | at least 2.4 GHz | 3.745 | 2.588 | 5.448 | met |
| band_overlap_wire2x | at least 10 % | 53.02 | 35.83 | 66.15 | met |
| spacing_error | at most 3 ps | not measured | not measured | not measured | missed (pending) |
| spacing_error_stretch | at most 1.5 ps | not measured | not measured | not measured | stretch, not measured |
| equaliser_residual | at most 1 ps | not measured | not measured | not measured | missed (pending) |
| equaliser_residual_wire2x | at most 1 ps | not measured | not measured | not measured | missed (pending) |
| static_phase_error | at least -8, at most 8 ps |  | 0.098 |  | met |
| deterministic_jitter | at most 1.5 ps | 0.459 | 0.466 | 0.46 | met |
| bandwidth | at least 20, at most 50 MHz | 36.18 | 24.11 | 47.75 | met |
| power | at most 35 mW | 2.86 |  |  | met |
| model_agreement | at most 20 % | 11.37 | 19.31 | 6.99 | met |
| cold_lock | at most 1 us | 0.419 | 0.3415 | 0.5415 | met |
| relock | at most 200 cycles | 86 | 86 | 86 | met |
| random_jitter | at most 3 ps | 0.2807 | 0.3686 | 0.3055 | met |
| model_bandwidth_low | at least 20 MHz | 26.02 | 20.64 | 26.93 | met |
| model_bandwidth_high | at most 50 MHz | 37.18 | 25.21 | 47.66 | met |
| logic_bench | at most 0 | 0 |  |  | met |
| logic_reset | at most 0 | 0 |  |  | met |
| logic_setup_slack | at least 0 ns | not measured |  |  | missed (pending) |
| logic_hold_slack | at least 0 ns | not measured |  |  | missed (pending) |
| logic_route | at most 0 | not measured |  |  | missed (pending) |
| kv_spread | at most 1.45 | 1.334 | 1.06 | 1.38 | met |
| pump_match | at most 1 % | 0.4379 | 0.2267 | 0.5748 | met |
| pump_qnet | at least -0.1, at most 0.1 fC | 0.02594 | 0.0186 | 0.0305 | met |
| pump_window_flags | at most 0 | 0 | 0 | 0 | met |
| detector_small_offset | at least 0.8, at most 1.25 | 1.102 | 1.099 | 1.114 | met |
| pump_match_ss_cold | at most 1 % |  | 0.5148 |  | met |
| pump_qnet_ss_cold | at least -0.1, at most 0.1 fC |  | 0.02376 |  | met |
| clkdiv_standby | at least 1 | 1 | 1 | 1 | met |
| clock_runts | at most 0 | 0 | 0 | 0 | met |
| monitor_flags | at most 0 | 0 | 0 | 0 | met |
| clkdiv_period | at least 1995, at most 2005 ps | 2000 | 2000 | 2000 | met |
| clkdiv_duty | at least 45, at most 55 % | 49.54 | 49.23 | 49.69 | met |
| first_pair | at least 1 | 1 | 1 | 1 | met |
| first_correction | at most 0 | 0 | 0 | 0 | met |
| loop_spacing | at most 1 ps | 0.517 | 2.016 | 1.403 | missed (pending) |
| loop_vctrl_drift | at least -1, at most 1 mV | 0.135 | 0.216 | 0.114 | met |
| model_vctrl_slope | at least 0.98, at most 1.02 | 1.023 | 1.003 | 1.048 | missed (pending) |
| mismatch_untrimmed_sigma | at most 3 ps | 6.765 | 5.98 | 7.548 | missed (pending) |
| mismatch_static_phase_error | at least -8, at most 8 ps | 3.673 | 4.58 | 3.56 | met |
| mismatch_lock | at least 1 | 1 | 1 | 1 | met |
| nominal_interval_rms | at most 1.5 ps | 0.538 | 0.815 | 0.481 | met |
| window_pair_sigma | at most 6 mV | 4.378 | 4.413 | 4.34 | met |
| window_range_low | at most 1.6 GHz | 0.9149 | 0.6042 | 1.486 | met |
| window_range_high | at least 2.4 GHz | 3.78 | 2.631 | 5.461 | met |
| window_band_overlap | at least 10 % | 42.26 | 19.78 | 58.98 | met |
| eq_long_interval | at least 1 mV | 5.896 | 1.223 | 17.46 | met |
| eq_short_interval | at most -1 mV | -5.603 | -0.9115 | -14.55 | missed (pending) |
| eq_common_mode | at least -10, at most 10 mV | -0.937 | 1.681 | 0.327 | met |
| eq_window_short | at least 1.95 periods | 2.012 | 2.018 | 2.008 | met |
| eq_window_long | at most 2.05 periods | 2.012 | 2.018 | 2.008 | met |
| eq_phi1_lag_short | at least 10 ps | 23.97 | 32.66 | 18.12 | met |
| eq_phi1_lag_long | at most 42 ps | 30.01 | 41.8 | 22.33 | met |
| model_start | at most 0 | 0 | 0 | 0 | met |
| model_bandwidth_low_ss | at least 20 MHz |  | 20.64 |  | met |

### 3.2 Closed loop at each corner

The loop bench runs the whole transistor deck at 2 GHz from a preset band and a vctrl below the lock point, so that P4 starts about 40 ps late, holds the equaliser in its preset while the main loop's decay is fitted, then releases it and measures over the last 32 reference cycles. Its figures at each corner, from the same run, are given in the next table.

| Figure | Unit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Locked (1 = yes) |  | 1 | 1 | 1 |
| Start error at the detector | ps | 39.55 | 42.76 | 30.77 |
| Static phase error at the detector | ps | 0.067 | 0.098 | 0.029 |
| Deterministic jitter, worst phase | ps | 0.459 | 0.466 | 0.460 |
| Loop bandwidth | MHz | 36.18 | 24.11 | 47.75 |
| Phase-error decay per reference cycle |  | 0.8927 | 0.9271 | 0.8609 |
| Worst adjacent spacing error, no mismatch | ps | 0.517 | 2.016 | 1.403 |
| vctrl drift over the window | mV | 0.135 | 0.216 | 0.114 |
| Insertion delay from ckp, less k T/8 | ps | 146.68 | 162.59 | 133.37 |
| Power from vdd | mW | 2.860 | 2.048 | 4.293 |
| Model bandwidth on the same release | MHz | 38.18 | 27.57 | 47.94 |
| Model against transistors, largest difference | % | 11.37 | 19.31 | 6.99 |
| Transistor vctrl slope over the model's Icp/C |  | 1.0231 | 1.0031 | 1.0484 |
| Reference cycles measured |  | 95 | 95 | 95 |
| Transistors in the deck |  | 899 | 899 | 899 |
| CPU time of the run | s | 888.9 | 694.8 | 1027.1 |

The power is about 2 to 3 mW higher than with the first line, because the rebuilt stages carry three times the first design's current and the line holds seven stages (two edge replicas in front of stage 1 and a load stage after stage 4, doc/notes/vcdl_stage-edge-replicas.md). The insertion delay is the common delay from the rising ckp crossing to the phases, less k T/8, so P(k) arrives at k T/8 plus the figure above, and the lanes must centre their data on that. It includes the two edge replicas. The bandwidth is the -3 dB frequency of the sampled first-order loop whose decay a cycle is fitted by least squares over the 31 held cycles (measure.step_decay), with the same fit on the model's release. model_agreement at ss holds with 0.7 % to spare, where the model's decay is faster than the transistors'. The loop at 1.6 and 2.4 GHz at tt is recorded in doc/notes/loop-range.md (`make loop-range`, outside CI, first line).

### 3.3 Model

The model bench's figures at each corner, from the same run, are given in the next table. The cases behind them are described in doc/blocks/model.md.

| Figure | Unit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Cold lock with band search, worst case | us | 0.419 | 0.3415 | 0.5415 |
| Relock after 10 us of standby, worst | cycles | 86 | 86 | 86 |
| Lowest loop bandwidth | MHz | 26.016 | 20.643 | 26.925 |
| Highest loop bandwidth | MHz | 37.183 | 25.207 | 47.659 |
| Random jitter, 1 MHz to 1 GHz (estimate) | ps rms | 0.28071 | 0.36864 | 0.30546 |
| Releases with a wrong first correction |  | 0 | 0 | 0 |
| Filter capacitance with the line's load | pF | 2.2226 | 2.4961 | 1.9663 |
| The running line's share of it | pF | 0.16504 | 0.1319 | 0.21533 |
| vctrl droop over 10 us of standby from the pump, filter and window leakage | mV | 0.054977 | 1.2417 | 0.17883 |
| Largest trim droop over 10 us of standby, trims between 0.2 and 0.8 of vdd (schematic) | mV | 2.4057 | 15.387 | 2.9319 |
| Largest leakage into vctrl, en low | nA | -0.012219 | -0.30992 | -0.035161 |
| Pump current up and dn at vmid (schematic) | uA | 192.35, 193.17 | 176.52, 176.92 | 202.05, 203.15 |
| CPU time of the run | s | 319.2 | 298.03 | 370.22 |

The vctrl droop row comes from the leakage of the pump, filter and window into vctrl, as the model takes it. It leaves out the gates of the five stages on vctrl (xs0 to xs4), which stay on it in standby. Their current, read outside CI at each corner on the standby deck (benches/standby.sp, whose held vctrl carries only those gates, schematic), adds more droop than the row's figure at tt and ff and about as much at ss. The trim droop row is for trims started between 0.2 and 0.8 of vdd. A trim nearer the rails droops faster, and from 0.6 V at ss and 125 C it moved by more than 14 mV over 10 us in the same deck, run outside CI.

doc/phase_noise_tt.png shows the estimated phase noise of P4 by source at tt (`make phasenoise`).

### 3.4 Lock range and wire load

Each band's range at each corner, and the movement of every range margin with every wire load doubled, are given in doc/bands.md.

### 3.5 Mismatch

The mismatch bench gives every transistor instance a 20 mV sigma threshold offset drawn from the seed and the device's path, and runs seeds 101 to 105 at every corner (doc/mismatch.md). Its figures from the same run are given in the next table, all from the schematic. The untrimmed sigma is the RMS over the eight intervals of the error that mismatch adds to the nominal line, with every trim at mid-range as with the equaliser held. The static phase error is the closed loop's mean detector error over the 64 cycles of the lock qualification. Lock is rxdll_ctrl's own qualification: 16 consecutive clk_div samples with inwin asserted and harm, below and above low, read at clk_div's rising edges through the flag synchroniser's latency, in a 99-cycle closed-loop run started at the mismatched lock point with the equaliser held.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Untrimmed interval sigma, worst seed (103) | 3 ps | 6.77 | 5.98 | 7.55 |
| Untrimmed interval sigma, best seed | 3 ps | 2.21 | 1.89 | 1.98 |
| Worst untrimmed interval error | | 16.29 | 14.99 | 17.67 |
| Static phase error, worst seed, closed loop | +/- 8 ps | 3.67 | 4.58 | 3.56 |
| Static phase error, worst seed, detector deck | | 2.98 | 4.25 | 2.33 |
| Seeds qualifying lock (lock declared at sample 18 in each) | 5 of 5 | 5 | 5 | 5 |
| Nominal line's own interval error, RMS | 1.5 ps | 0.538 | 0.815 | 0.481 |

The line in the IP is the one rebuilt from repeated instances, with the edge replicas. Alone it met 2.31, 2.04 and 2.71 ps sigma before the replicas (doc/mismatch_budget.md), and the replicas' own mismatch raises that. Seed 103 misses by a factor of two or more at every corner and seeds 102 and 104 by up to 0.65 ps, so mismatch_untrimmed_sigma stays missed and on signoff/pending after three attempts. The equalised spacing under mismatch (row spacing_error) is not measured yet.

### 3.6 Window comparators

The window comparators are 128 input and 64 load instances a side, followed by a second stage that copies a load side, so that each trips at its divider level. The window bench (benches/window.py) reads the trip points of below and above from a DC sweep of vctrl without mismatch and over seeds 1 to 20, narrows the window by each comparator's systematic trip and three sigma of its offset, and runs the tune deck's bands at the two narrowed edges. Its figures from the same run are given in the next table.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| below trip against vlo, no mismatch (mV) | | 0.11 | 0.11 | 0.11 |
| above trip against vhi, no mismatch (mV) | | -0.08 | -0.07 | -0.08 |
| below offset sigma (mV) | | 4.06 | 4.06 | 4.02 |
| above offset sigma (mV) | | 2.45 | 2.54 | 2.40 |
| pair sigma (mV) | at most 6 | 4.38 | 4.41 | 4.34 |
| window lost to trips and three sigma (mV) | | 19.7 | 20.0 | 19.5 |
| slowest band at the narrowed low edge (GHz) | at most 1.6 | 0.915 | 0.604 | 1.486 |
| fastest band at the narrowed high edge (GHz) | at least 2.4 | 3.780 | 2.631 | 5.461 |
| least band overlap inside the narrowed window (%) | at least 10 | 42.3 | 19.8 | 59.0 |

The band ladder's weights are below binary (Cb0, Cb1 and Cb2 of 3.2, 7.1 and 16.0 fF over 3.3 fF fixed), so that band 0's step to band 1 fits inside the narrowed window at ss, where the binary ladder of the rebuilt line left -12.45 % (doc/notes/vcdl_stage-window-overlap-ss.md).

## 4 Register map

The registers of rxdll_ctrl are given in the next table. Reserved bits read 0, and writes to read-only registers are ignored. The IP locks after reset with no register access.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CTRL | read, write | 0x05 | 0 run, 1 standby, 2 eq_allow, 3 band_hold |
| 1 | BAND | read, write | 0x03 | 2:0 band used while band_hold is set |
| 2 | CMD | write | 0x00 | 0 restart (writing 1 restarts the calibration), reads 0 |
| 3 | STATUS | read, bit 5 write 1 to clear | 0x00 | 0 locked, 1 cal_fail, 2 standby, 3 calibrating, 4 clk_stopped, 5 clk_stop_seen |
| 4 | BANDSTAT | read | 0x00 | 2:0 band in use, 7:4 sequencer state |
| 5 | EVENTS | read | 0x00 | 3:0 lock losses (saturating), 5:4 restarts since the last lock |
| 6 | VERSION | read | 0x01 | register map version |
| 7 | SCRATCH | read, write | 0x00 | bus test |

With band_hold set the search is skipped and the loop is released in the band of the BAND register. A new held band takes effect at a restart or when run rises, also when run and band_hold are raised in the same write. Control fields cross into the clk_div domain through synchronisers and status returns the same way. clk_stopped is raised after 64 cfg_clk cycles without a status transfer from the clk_div domain, because logic clocked by the forwarded clock cannot see that clock vanish, and its return starts a recalibration.

## 5 Standby

Standby keeps vctrl on the filter capacitor and the trims on theirs. The longest standby after which relock from standby is stated is 10 us. The model bench measures the pump's leakage into vctrl with en low at each corner, and the trims' droop and the pull between the two trims of each averager in transistor runs of the standby deck (benches/standby.sp). It then runs relock after 10 us of standby at 1.6, 2.0 and 2.4 GHz, counted until the loop is locked and every interval is within 3 ps (row relock). The averagers' output switches hold each trim within about 1 mV near mid-range and within 8 to 14 mV at 0.2 and 0.8 of vdd over 10 us at ss and 125 C, and the two trims of a stage no longer pull together. A trim nearer the rails droops faster, and from 0.6 V at ss and 125 C it moves by more than 14 mV (figures in section 3.3, note doc/notes/model-standby-trim-droop.md).

## 6 Not yet built

The equaliser bench, the equalised spacing of the mismatch bench, the doubled-wire re-run of the equaliser, the OpenROAD flow of rxdll_ctrl, the second circuit fault and the layout fault are not built. Their rows are listed in signoff/pending with every row that is missed, each with its reason.
