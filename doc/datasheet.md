# RXDLL datasheet

## 1 Design

RXDLL is the receive clock generator of a four-lane forwarded-clock receiver at 8 Gb/s per lane. The forwarded clock (ckp, ckn) enters ckin_buf, which drives a delay line of four differential current-starved stages (vcdl_stage). The main loop (pfd, charge_pump and the 2.35 pF capacitor of loop_filter) sets the line to half a period by aligning the fourth stage's buffered output P4 with the buffered complementary reference ref_fb. The true and complementary outputs of the four stages give eight phases, P0 to P7, each driven to four lane samplers by its own phase_buffer. Every phase and ref_fb carries the same gate load.

A second loop equalises the eight intervals between adjacent phases. Each dvvc converts the two intervals that end at its stage's outputs into charge from a shared 40 uA source, during a window of two reference periods. The eight copy capacitors are shared on a mean bus, which then holds the charge of T/8. Each averager compares its stage's two interval charges with the mean bus and moves the stage's trims (trim_r for the edge family of a rising ckp, trim_f for the other), and a slow common-mode path pulls the mean trim to vdd/2. The equaliser updates once every eight reference periods, clocked by eq_clockgen from clk_div and retimed on P0. The review of the first loop found that this equaliser starts each interval on the complementary phase's falling edge, has little DC gain at ss and a window that halves at 125 C (doc/design_review.rst, DR-10 to DR-13 and DR-23). The window is mended by a keeper in eq_clockgen, and the averagers reach the trims only during phi2, so the trims hold in standby. The other repairs are not in the IP yet, and section 3 states what this costs in spacing.

Eight switched-capacitor load bands (band code 0 fastest) cover process and temperature, and vctrl covers the range within a band. vctrl_window flags vctrl below vlo or above vhi, the ends of the usable window. div4 divides the reference by four for the logic and never stops. phase_monitor samples P1 to P4 at the reference edge for band search, lock detection and harmonic-lock detection. bias mirrors the 20 uA input to the pump (icp) and the equaliser (ieq).

rxdll_ctrl (rtl/, SystemVerilog) runs on clk_div. After reset it holds vctrl at vmid, searches the bands from the fastest upwards, stops at the first band whose early-late sample reads late (or at band 7), releases the loop on a ckp edge, qualifies lock and then runs the equaliser. It steps the band once when the window comparator holds below or above for 8 cycles before lock, and treats a window flag or 4 cycles without inwin as loss of lock after it. A harmonic pattern held for 8 cycles restarts the search. Standby gates only the line and the detector, so clk_div keeps running and the band and vctrl are kept. doc/blocks/rxdll_ctrl.md gives the sequencer's states and counts.

## 2 Ports

The IP's ports are given in the next table.

| Port | Direction | Description |
|---|---|---|
| ckp, ckn | in | forwarded clock, rail-to-rail differential, 1.6 to 2.4 GHz |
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

Every row of the specification and of the project's own configuration is given in the next table, as the sign-off run of revision 65f26cb reported it (`.ci/run` on a clean clone, which calls `make test` and so `signoff run signoff/rxdll.toml`). In that run the start bench stopped on a too-small time step at tt, so first_correction at tt comes from the sign-off run of revision f0dedb8, which repeats such a release with half the step and gave the same figure as the run of 65f26cb for every other row. Figures of the loop, mismatch, tune, pump, clocks, start and eqcheck benches come from the schematic, because no layout exists. Lock times, cycle counts and bandwidths of the model bench come from the real-number model fitted to the schematic's block runs at the same corner, and the random jitter is an estimate from simulated sensitivities and device noise. Met or missed is signoff's verdict. A row with 'at' values (the doubled wire load, the seeds of the mismatch bench) shows its worst value at each corner. Every row marked missed or not measured stands in signoff/pending with its reason.

| Row | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Status |
|---|---|---:|---:|---:|---|
| lock_tt | at least 1 | 1 | | | met |
| lock | at least 1 | 1 | 1 | 1 | met |
| range_low | at most 1.6 GHz | 0.886119 | 0.606394 | 1.43957 | met |
| range_high | at least 2.4 GHz | 4.35909 | 2.98876 | 6.58178 | met |
| band_overlap | at least 10 % | 50.58 | 31.3915 | 62.6822 | met |
| range_low_wire2x | at most 1.6 GHz | 0.872247 | 0.595232 | 1.42366 | met |
| range_high_wire2x | at least 2.4 GHz | 3.88678 | 2.66277 | 5.89638 | met |
| band_overlap_wire2x | at least 10 % | 59.1624 | 42.5598 | 68.6284 | met |
| spacing_error | at most 3 ps | not measured | not measured | not measured | missed (pending) |
| spacing_error_stretch | at most 1.5 ps | not measured | not measured | not measured | stretch, not measured |
| equaliser_residual | at most 1 ps | not measured | not measured | not measured | missed (pending) |
| equaliser_residual_wire2x | at most 1 ps | not measured | not measured | not measured | missed (pending) |
| static_phase_error | at least -8, at most 8 ps | | -0.007 | | met |
| deterministic_jitter | at most 1.5 ps | 0.525 | 0.573 | 0.859 | met |
| bandwidth | at least 20, at most 50 MHz | 38.11 | 25.52 | 47.97 | met |
| power | at most 35 mW | 0.996 | | | met |
| model_agreement | at most 20 % | 3.91 | 3.87 | 1.98 | met |
| cold_lock | at most 1 us | 0.409 | 0.3365 | 0.5415 | met |
| relock | at most 200 cycles | 86 | 86 | 86 | met |
| random_jitter | at most 3 ps | 0.5723 | 0.70609 | 0.42581 | met |
| model_bandwidth_low | at least 20 MHz | 27.442 | 20.445 | 34.557 | met |
| model_bandwidth_high | at most 50 MHz | 33.505 | 23.826 | 45.412 | met |
| logic_bench | at most 0 | 0 | | | met |
| logic_reset | at most 0 | 0 | | | met |
| logic_setup_slack | at least 0 ns | not measured | | | missed (pending) |
| logic_hold_slack | at least 0 ns | not measured | | | missed (pending) |
| logic_route | at most 0 | not measured | | | missed (pending) |
| kv_spread | at most 1.45 | 1.06258 | 1.20648 | 1.08947 | met |
| pump_match | at most 1 % | 0.4379 | 0.2266 | 0.5748 | met |
| pump_qnet | at least -0.1, at most 0.1 fC | 0.02733 | 0.01855 | 0.03046 | met |
| pump_window_flags | at most 0 | 0 | 0 | 0 | met |
| detector_small_offset | at least 0.8, at most 1.25 | 1.105 | 1.099 | 1.114 | met |
| pump_match_ss_cold | at most 1 % | | 0.5164 | | met |
| pump_qnet_ss_cold | at least -0.1, at most 0.1 fC | | 0.02377 | | met |
| clkdiv_standby | at least 1 | 1 | 1 | 1 | met |
| clock_runts | at most 0 | 0 | 0 | 0 | met |
| monitor_flags | at most 0 | 0 | 0 | 0 | met |
| clkdiv_period | at least 1995, at most 2005 ps | 2000 | 2000 | 2000.01 | met |
| clkdiv_duty | at least 45, at most 55 % | 49.54 | 49.23 | 49.69 | met |
| first_pair | at least 1 | 1 | 1 | 1 | met |
| first_correction | at most 0 | 0 | 0 | 0 | met |
| loop_spacing | at most 1 ps | 2.201 | 3.566 | 1.852 | missed (pending) |
| loop_vctrl_drift | at least -1, at most 1 mV | 0.096 | 0.101 | -0.033 | met |
| mismatch_untrimmed_sigma | at most 3 ps | 17.928 | 17.153 | 18.949 | missed (pending) |
| mismatch_static_phase_error | at least -8, at most 8 ps | 3.019 | 4.289 | 2.329 | met |
| mismatch_lock | at least 1 | 1 | 1 | 1 | met |
| window_pair_sigma | at most 6 mV | 4.37756 | 4.41304 | 4.34033 | met |
| window_range_low | at most 1.6 GHz | 0.929098 | 0.633501 | 1.51545 | met |
| window_range_high | at least 2.4 GHz | 4.23248 | 2.91025 | 6.39422 | met |
| window_band_overlap | at least 10 % | 37.6949 | 11.6805 | 53.7302 | met |
| eq_long_interval | at least 1 mV | 5.624 | 1.1529 | 17.0166 | met |
| eq_short_interval | at most -1 mV | -5.5796 | -0.8546 | -14.621 | missed (pending) |
| eq_common_mode | at least -10, at most 10 mV | -1.282 | 1.71 | 0.358 | met |
| eq_window_short | at least 1.95 periods | 2.0119 | 2.0182 | 2.0083 | met |
| eq_window_long | at most 2.05 periods | 2.0119 | 2.0182 | 2.0083 | met |
| eq_phi1_lag_short | at least 10 ps | 24.1 | 32.79 | 18.2 | met |
| eq_phi1_lag_long | at most 42 ps | 30.07 | 41.87 | 22.37 | met |
| model_start | at most 0 | 0 | 0 | 0 | met |
| model_bandwidth_low_ss | at least 20 MHz | | 20.445 | | met |

### 3.2 Closed loop at each corner

The loop bench runs the whole transistor deck at 2 GHz from a preset band and a vctrl below the lock point, so that P4 starts about 40 ps late, holds the equaliser in its preset while the main loop's decay is fitted, then releases it and measures over the last 32 reference cycles. Its figures at each corner, from the same run, are given in the next table.

| Figure | Unit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Locked (1 = yes) |  | 1 | 1 | 1 |
| Start error at the detector | ps | 40.97 | 39.64 | 38.76 |
| Static phase error at the detector | ps | -0.037 | -0.007 | -0.121 |
| Deterministic jitter, worst phase | ps | 0.525 | 0.573 | 0.859 |
| Loop bandwidth | MHz | 38.11 | 25.52 | 47.97 |
| Phase-error decay per reference cycle |  | 0.8873 | 0.923 | 0.8603 |
| Worst adjacent spacing error, no mismatch | ps | 2.201 | 3.566 | 1.852 |
| vctrl drift over the window | mV | 0.096 | 0.101 | -0.033 |
| Insertion delay from ckp, less k T/8 | ps | 38.57 | 54.34 | 28.75 |
| Power from vdd | mW | 0.996 | 0.828 | 1.216 |
| Model bandwidth on the same release | MHz | 36.62 | 25.12 | 48.92 |
| Model against transistors, largest difference | % | 3.91 | 3.87 | 1.98 |
| Reference cycles measured |  | 95 | 95 | 79 |
| Transistors in the deck |  | 909 | 909 | 909 |
| CPU time of the run | s | 223.6 | 181.9 | 215.3 |

The power rose by about 0.15 mW at every corner against the first pump, because the rebuilt pump's replica is a full copy of the pump and draws the pump current again. The insertion delay is the common delay from the rising ckp crossing to the phases, less k T/8, so P(k) arrives at k T/8 plus the figure above, and the lanes must centre their data on that. The bandwidth is the -3 dB frequency of the sampled first-order loop whose decay a cycle is fitted on cycle-to-cycle steps of the detector error. The loop at 1.6 and 2.4 GHz at tt is recorded in doc/notes/loop-range.md (`make loop-range`, outside CI).

### 3.3 Model

The model bench's figures at each corner, from the same run, are given in the next table. The cases behind them are described in doc/blocks/model.md.

| Figure | Unit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Cold lock with band search, worst case | us | 0.409 | 0.3365 | 0.5415 |
| Relock after 10 us of standby, worst | cycles | 86 | 86 | 86 |
| Lowest loop bandwidth | MHz | 27.442 | 20.445 | 34.557 |
| Highest loop bandwidth | MHz | 33.505 | 23.826 | 45.412 |
| Random jitter, 1 MHz to 1 GHz (estimate) | ps rms | 0.5723 | 0.70609 | 0.42581 |
| Releases with a wrong first correction |  | 0 | 0 | 0 |
| vctrl droop over 10 us of standby | mV | 0.051829 | 1.1444 | 0.23103 |
| Largest trim droop over 10 us of standby (schematic) | mV | 1.4471 | 14.198 | 2.1953 |
| Largest leakage into vctrl, en low | nA | -0.012219 | -0.31003 | -0.046345 |
| Pump current up and dn at vmid (schematic) | uA | 192.35, 193.17 | 176.52, 176.92 | 202.05, 203.15 |
| CPU time of the run | s | 83.951 | 83.227 | 89.319 |

doc/phase_noise_tt.png shows the estimated phase noise of P4 by source at tt (`make phasenoise`).

### 3.4 Lock range and wire load

Each band's range at each corner, and the movement of every range margin with every wire load doubled, are given in doc/bands.md.

### 3.5 Mismatch

The mismatch bench gives every transistor instance a 20 mV sigma threshold offset drawn from the seed and the device's path, and runs seeds 101 to 105 at every corner (doc/mismatch.md). Its figures from the same run are given in the next table, each the worst of the five seeds, all from the schematic. The untrimmed sigma is the RMS over the eight intervals of the error that mismatch adds to the nominal line, with every trim at mid-range as with the equaliser held. The static phase error is the skew at which the pump's net charge a cycle is zero in the detector deck. Lock is rxdll_ctrl's own rule (inwin asserted with harm, below and above low at 16 reference edges) in a closed-loop run started at the mismatched lock point, read over 16 cycles after 24 cycles of settling.

| Figure | Limit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---:|---:|---:|
| Untrimmed interval sigma, worst seed | 3 ps | 17.93 | 17.15 | 18.95 |
| Untrimmed interval sigma, best seed | 3 ps | 7.74 | 6.68 | 8.54 |
| Worst untrimmed interval error | | 41.33 | 41.08 | 41.96 |
| Static phase error, worst seed | +/- 8 ps | 3.02 | 4.29 | 2.33 |
| Seeds holding lock by rxdll_ctrl's rule | 5 of 5 | 5 | 5 | 5 |

The pump and detector are rebuilt from repeated single-fin instances, and over seeds 1 to 10 the detector deck puts their static phase error at 1.22, 1.57 and 1.15 ps sigma at tt, ss and ff (doc/mismatch_budget_loop.md, run D). The line is the first design's, whose untrimmed error misses its row by a factor of two to six. A line rebuilt from repeated instances met 2.31, 2.04 and 2.71 ps sigma alone (doc/mismatch_budget.md), but its model agreement at ff lay at the row's limit and missed with the rebuilt pump, so it is not in the IP (doc/notes/vcdl_stage-loop-bandwidth.md, section 5). The equalised spacing under mismatch (row spacing_error) is not measured yet.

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
| slowest band at the narrowed low edge (GHz) | at most 1.6 | 0.929 | 0.634 | 1.515 |
| fastest band at the narrowed high edge (GHz) | at least 2.4 | 4.232 | 2.910 | 6.394 |
| least band overlap inside the narrowed window (%) | at least 10 | 37.7 | 11.7 | 53.7 |

The overlap at ss holds with 1.7 % to spare. With the rebuilt line, whose band 0 takes a larger step at ss, it was -6.3 % (window bench on revision 159ae08), which is a second reason the rebuilt line must change before it returns.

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

Control fields cross into the clk_div domain through synchronisers and status returns the same way. clk_stopped is raised after 64 cfg_clk cycles without a status transfer from the clk_div domain, because logic clocked by the forwarded clock cannot see that clock vanish, and its return starts a recalibration.

## 5 Standby

Standby keeps vctrl on the filter capacitor and the trims on theirs. The longest standby after which relock from standby is stated is 10 us. The model bench measures the pump's leakage into vctrl with en low at each corner, and the trims' droop and the pull between the two trims of each averager in transistor runs of the standby deck (benches/standby.sp). It then runs relock after 10 us of standby at 1.6, 2.0 and 2.4 GHz, counted until the loop is locked and every interval is within 3 ps (row relock). The averagers' output switches hold each trim within about 1 mV near mid-range and within 8 to 14 mV at the ends of its range over 10 us at ss and 125 C, and the two trims of a stage no longer pull together (figures in section 3.3, note doc/notes/model-standby-trim-droop.md).

## 6 Not yet built

The equaliser bench, the equalised spacing of the mismatch bench, the doubled-wire re-run of the equaliser, the OpenROAD flow of rxdll_ctrl, the second circuit fault and the layout fault are not built. Their rows are listed in signoff/pending with every row that is missed, each with its reason.
