# rxdll_ctrl: control logic and real-number model

## 1 Design

rxdll_ctrl is synthesisable SystemVerilog in rtl/, one module a file. It runs on clk_div (f_ref/4, 400 to 600 MHz) except for the register block, which runs on the host's cfg_clk. Every count below is in clk_div cycles, one of which is four reference cycles.

After reset the sequencer holds vctrl at vmid with the detector cleared and the pump parked, runs the line in band 0, the fastest, and then searches upwards. Each band is held for 16 cycles and the synchronised early flag is read in the last one. The search stops at the first band that reads late, or at band 7 if none does. The loop is then released in three steps, so that the detector's first pair of edges comes from one ckp edge: the line and detector are gated (en_line low) for 2 cycles, the pump is armed and vctrl released for 2 cycles, and en_line then rises and is taken up by the latch in ckin_buf on a ckp edge.

During acquisition, 16 consecutive cycles with inwin high qualify the main loop. After a search the equaliser is then started with its trims still preset for 4 cycles, because eq_clockgen can give a short first phi2, and runs for 40 cycles before locked is asserted. After a relock from standby or from a loss of lock the trims are kept, so locked is asserted as soon as the main loop qualifies.

The module hierarchy is given in the next table.

| Module | Function |
|---|---|
| rxdll_ctrl | top level, synchronisers of the analog flags, crossings of the register fields |
| rxdll_seq | sequencer, release, standby, analog control outputs |
| rxdll_band | band register, search and window steps |
| rxdll_lockdet | lock qualification, loss of lock, window-flag counters |
| rxdll_harmdet | harmonic-pattern counter |
| rxdll_regs | register block and clk_div watchdog on cfg_clk |
| rxdll_cdc | word crossing by toggle handshake |
| rxdll_sync | two-flop synchroniser |
| rxdll_reset_sync | reset with asynchronous assertion and synchronous release |

## 2 Ports

The ports of rxdll_ctrl are given in the next table. The analog-side names are those of the rxdll subcircuit in spice/rxdll.sp (band[2:0] drives band2 to band0).

| Port | Direction | Description |
|---|---|---|
| clk_div | in | logic clock from div4 |
| rst_n | in | asynchronous reset, active low |
| en | out | bias enable |
| en_line | out | line and detector enable, taken up on ckp by ckin_buf |
| en_loop | out | detector and pump enable |
| preset | out | vctrl held at vmid |
| band[2:0] | out | load band, 0 is the fastest |
| eq_en | out | equaliser clock enable, changes on the falling edge of clk_div |
| eq_preset | out | every trim held at vdd/2 |
| early, inwin, harm | in | monitor flags, asynchronous to clk_div |
| below, above | in | window comparators, asynchronous to clk_div |
| cfg_clk | in | register bus clock |
| cfg_addr[2:0], cfg_wdata[7:0], cfg_we | in | register write, sampled on the rising edge of cfg_clk |
| cfg_rdata[7:0] | out | read data, registered one cfg_clk cycle after cfg_addr |
| locked | out | lock, clk_div domain |
| cal_fail | out | calibration failed, clk_div domain |

## 3 Sequencer

The states and the outputs that each state drives are given in the next table. The outputs are registered, so they follow the state by one cycle, and eq_en follows by a further half cycle.

| Code | State | en | en_line | en_loop | preset | eq_en | Leaves on |
|---|---|---|---|---|---|---|---|
| 0 | OFF | 0 | 0 | 0 | 1 | 0 | run |
| 1 | PRESET | 1 | 1 | 0 | 1 | 0 | count, to SEARCH or RELEASE |
| 2 | SEARCH | 1 | 1 | 0 | 1 | 0 | a late band or band 7 |
| 3 | RELEASE | 1 | 0 | 0, then 1 | 1, then 0 (kept low after standby) | 0 | count |
| 4 | ACQUIRE | 1 | 1 | 1 | 0 | 0 | qualified, window step, harmonic, time-out |
| 5 | SETTLE | 1 | 1 | 1 | 0 | eq_allow | 40 cycles, loss, harmonic |
| 6 | LOCKED | 1 | 1 | 1 | 0 | eq_allow | loss, harmonic, standby |
| 7 | DRAIN | 1 | 1 | 1 | 0 | 0 | 4 cycles, to STANDBY, or to OFF if run was low in it |
| 8 | STANDBY | 1 | 0 | 0 | 0 | 0 | wake, to RELEASE |
| 9 | FAIL | 1 | 1 | 0 | 1 | 0 | restart or run low |

eq_preset is high from reset and after every restart of the search, and falls 4 cycles into SETTLE. The counts are module parameters of rxdll_seq and rxdll_lockdet. Their values are given in the next table.

| Count | Cycles | Use |
|---|---:|---|
| preset after reset or restart | 20 | vctrl from 0 V to vmid |
| preset before a window step's release | 8 | vctrl from the window edge to vmid |
| dwell per band | 16 | band settling and the early flag's synchroniser |
| release | 2 + 2 | line gated, then pump armed |
| lock qualification | 16 | consecutive cycles with inwin |
| loss of lock | 4 | consecutive cycles without inwin, or one window flag |
| window step | 8 | consecutive cycles of below or above before lock |
| harmonic | 8 | consecutive cycles of harm, in ACQUIRE, SETTLE or LOCKED |
| equaliser settling | 40 | after a search, 4 of them with the trims preset |
| drain | 4 | eq_en low before en_line falls |
| acquisition time-out | 255 | restarts the search |
| restarts | 3 | harmonic or time-out restarts before FAIL |

Below asks for a slower band (band + 1) and above for a faster one (band - 1). A window step presets vctrl for 8 cycles and releases the loop again in the new band.

## 4 Special cases

The cases below are decided by the design, where the architecture leaves them open.

- A window step past band 0 or band 7 raises cal_fail, and so does a step that reverses the previous one before lock, because then no band holds the lock point. A step while a band is held by the BAND register also raises cal_fail.
- The record of the last step direction is cleared at lock, so a later drift may step the other way.
- A harmonic pattern held for 8 cycles presets vctrl, presets the trims and restarts the search from band 0. So does an acquisition that has not qualified after 255 cycles. The fourth such restart without a lock in between raises cal_fail.
- In FAIL the loop is parked with vctrl at vmid and the band left where it failed. FAIL is left only by a restart (CMD register), by run low, or by reset, so a reference outside the range never makes the logic cycle without end.
- A loss of lock returns to acquisition with the band and vctrl kept and the equaliser held. Only the window flags during acquisition can then change the band.
- A standby request is taken in ACQUIRE, SETTLE and LOCKED. During PRESET, SEARCH and RELEASE it waits until the loop is released, and in FAIL it is ignored.
- Standby and run low both pass through DRAIN, so eq_en is low for 4 cycles (two equaliser cycles) before en_line falls, and a started equaliser window always completes. eq_en rises only in SETTLE and LOCKED, when the line has run for at least 16 cycles.
- Wake goes through RELEASE without the preset, so vctrl and the band are kept.
- A drain in which run was seen low ends in OFF even when run is high again, so that run high calibrates anew with the band written with it. A run low shorter than a handshake still reaches the sequencer, because the word holds it until one transfer has carried it.
- The watchdog in the register block declares clk_div stopped after 64 cfg_clk cycles without a status transfer. The first transfer after a stop restarts the calibration, because the reference may have returned at another frequency. A stop shorter than 64 cfg_clk cycles is not seen.
- The IP calibrates after reset without any register access and without cfg_clk, since the clk_div side of every crossing resets to the register block's reset values.

## 5 Register map

The registers are given in the next table. Reserved bits read 0 and writes to read-only registers are ignored.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | CTRL | read, write | 0x05 | 0 run, 1 standby, 2 eq_allow, 3 band_hold |
| 1 | BAND | read, write | 0x03 | 2:0 band used while band_hold is set |
| 2 | CMD | write | 0x00 | 0 restart (writing 1 restarts the calibration), reads 0 |
| 3 | STATUS | read, bit 5 write 1 to clear | 0x00 | 0 locked, 1 cal_fail, 2 standby, 3 calibrating, 4 clk_stopped, 5 clk_stop_seen |
| 4 | BANDSTAT | read | 0x00 | 2:0 band in use, 7:4 sequencer state (section 3) |
| 5 | EVENTS | read | 0x00 | 3:0 lock losses since reset, run or a restart command (saturating), 5:4 restarts since the last lock |
| 6 | VERSION | read | 0x01 | register map version |
| 7 | SCRATCH | read, write | 0x00 | bus test |

With band_hold set the search is skipped and the loop is released in the band of the BAND register. A restart or a change of run is needed for a new held band to take effect. calibrating covers PRESET to SETTLE. clk_stopped is live and clk_stop_seen holds until it is cleared.

## 6 Clock domains

Every analog flag passes a two-flop synchroniser into clk_div. run, band_hold, the held band and the restart toggle cross together through a toggle handshake, so the sequencer never starts on a band or a restart written before run. standby and eq_allow each cross through their own synchroniser, which keeps the wake latency near one cfg_clk cycle plus three clk_div cycles. The standby synchroniser carries standby or run low, so a stop starts the drain at that latency and a wake is never seen ahead of a run low that is still in the word. The status word (17 bits) crosses back to cfg_clk through a second handshake, and every completed transfer restarts the watchdog. The handshake reloads its holding register only after the previous word has been acknowledged, so the holding register is stable whenever the other side copies it.

rst_n is asserted asynchronously in both domains and released through a reset synchroniser in each.

## 7 Synthesis

`make synth` runs rtl/synth.ys in Yosys (read_slang, generic synth). It fails on any latch left after proc, on any latch or set-reset cell after synth, and on any problem found by `check -assert`, which includes multiple drivers. The run of this revision gave 724 generic cells, 169 of them flip-flops, with no latch and no problem. `make test` runs it ahead of the unit tests.

## 8 Model

The model of the analog part is rxdll_model in model/rxdll_model.sv, real-number SystemVerilog for Icarus (-g2012), driven by the unchanged RTL. It works per reference half period. On each rising ckp edge it works off the detector's pending edges in time order, charges the capacitor, launches the rising family of the line and runs the equaliser. On each falling edge it launches the complementary family, feeds the complementary reference to the detector and samples the monitor. The divider follows ckp whatever the enables. ckin_buf's three latches are modelled, so the line starts on a rising ckp edge and the detector's reference half a period later.

The line's stage delay is interpolated in ln(delay) between the tune points of each band and extended along the end segments. The detector is tri-state. A pulse of width t gives Icp t, and every paired cycle adds (icp_up - icp_dn) pfd_overlap + qnet. The leakage acts on vctrl at every time except preset, which relaxes vctrl towards vmid with preset_tau. The equaliser updates every eq_cycles cycles while eq_en and the line run. Each trim takes eq_gain of its interval's error (half for stage 1) plus eq_offset, then every trim takes eq_cm of the mean trim, and each is limited to trim_range.

### 8.1 Parameters

The parameter file holds one "name value" pair a line in SI units, with # comments. A missing or unreadable name stops the run with a message beginning "MODEL ERROR". The names are given in the next table.

| Name | Unit | Meaning |
|---|---|---|
| vdd | V | supply |
| tune_points | | N, points of the delay tables (2 to 16) |
| tune_v_I | V | vctrl of point I, rising |
| tune_d_B_I | s | one stage's delay in band B at point I |
| icp_up, icp_dn | A | pump currents |
| cap | F | loop capacitor |
| qnet | C | pump switching charge a cycle, aligned inputs |
| pfd_overlap | s | detector reset overlap |
| leak | A | current into vctrl, signed |
| vlo, vmid, vhi | V | window and preset levels |
| inwin_window | s | half-width of the monitor's lock window |
| early_offset | s | early threshold (P4 minus ref) |
| eq_gain | | fraction of an interval error removed per update |
| eq_cycles | | reference cycles per update |
| eq_offset | s | sensing error added to every interval |
| eq_cm | | fraction of the mean trim removed per update |
| trim_range | s | limit of each trim, either sign |
| div_delay | s | clk_div delay after ckp |
| preset_tau | s | time constant of the preset |

tests/cases/model_tt.params, model_ss.params and model_ff.params hold values typed in from the datasheet and the block pages of the first loop's sign-off run. Their header comments name the few values that no bench measured.

### 8.2 Scenario testbench

model/tb_model.sv runs one case a call. It is compiled with `iverilog -g2012 -f model/rxdll.f model/tb_model.sv` from the project root. Its plusargs are given in the next table.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | required | parameter file |
| +case=NAME | required | cold, relock, step, long or start |
| +fref=HZ | 2e9 | reference frequency |
| +duty=FRACTION | 0.5 | ckp high time over the period |
| +standby=SECONDS | 1e-6 | relock: time with en_line low |
| +step=SECONDS | 40e-12 | step: phase step, positive for P4 late |
| +cycles=N | 100 | step: reference cycles traced |
| +settle=N | 64 | step: cycles run in lock before the step |
| +band=N, +vctrl=V | from a cold lock | step and start: starting point |
| +time=SECONDS | 20e-6 | long: run time after lock |
| +phase=FRACTION | 0 | start: en_line rises at this fraction of a ckp period |

The cases and their results are given in the next table. Every run prints "RESULT assert_fails n" and ends with the line "MODEL DONE". A failed assertion prints a line beginning "ASSERT FAIL", followed by the time in seconds.

| Case | Run | Results |
|---|---|---|
| cold | reset released at t0, logic and model until locked, then 200 cycles | cold_lock_s (from t0), band, vctrl, cal_fail |
| relock | cold lock, standby written through the bus, en_line low for +standby, wake written | standby_droop_v, relock_cycles (reference cycles from the end of the wake write to locked) |
| step | from +band and +vctrl, or from a cold lock, the analog controls are held by the testbench with the equaliser running, +settle cycles, then vctrl is moved so that P4 is late by +step | "TRACE n phase_error_s" for n = 0 to +cycles - 1, band, vctrl |
| long | cold lock, then +time | trim_max_s (largest trim while locked), trim_range_s, eq_updates |
| start | band from the search rule and vctrl at vmid (or +band, +vctrl), pump armed, en_line raised at +phase of a period | first_sign (+1 when the first pump charge raises vctrl), expected_sign (+1 when P4 starts late), band |

The phase error is P4's rising edge minus the complementary reference edge of the same cycle, so a positive value means P4 is late.

### 8.3 Assertions

The model checks the rules in the next table at every rising ckp edge. An allowance of 64 reference cycles (16 logic cycles) covers the synchroniser and the detectors' counts, which is longer than the harmonic detector's 8 cycles plus its synchroniser.

| Rule | Fails when |
|---|---|
| vctrl inside its window in lock | vctrl below vlo or above vhi for 64 cycles with locked high |
| phase error in lock | the phase error is T/16 or more for 64 cycles with locked high |
| no band step in lock | the band changes while locked is high in two consecutive cycles |
| band code in range | the band code has an unknown bit while en is high |
| trims in range | a trim sits at trim_range for 64 cycles with locked high |
| equaliser stopped before the line | en_line falls while eq_en is high |

## 9 Verification

The logic bench, benches/logic.py, compiles model/tb_logic.sv with the RTL and the model and runs each case below as its own vvp call in $SIGNOFF_DIR. Every case also checks that no output of rxdll_ctrl is unknown at any clk_div edge after reset and that no model assertion failed. The bench prints failures (failed checks plus failed assertions), reset_unknowns, cases and cpu_s, and exits non-zero when a tool fails or a line of its output is not understood. The cases are given in the next table, with the number of checks of each.

| Case | Parameters | What is checked | Checks |
|---|---|---|---:|
| cold_1g6, cold_2g0, cold_2g4 | tt | lock within 1 us, the search's band is the first that reads late at vmid, no window step, lock held for 1 us, no cal_fail | 9 each |
| range_low, range_high | tt, 0.8 and 5.0 GHz | cal_fail after a release, band 7 or band 0, never locked, STATUS, a restart fails again | 10 each |
| band_step | ss, 2.4 GHz | search stops at band 1, one window step to band 0 before lock, none after | 7 |
| drift | tt, reference raised 0.2 % every 20 ns from 2.0 GHz | loss of lock as vctrl leaves the window, no step while locked, one step and relock in band 2 | 7 |
| phase_loss | tt, 2.0 GHz | vctrl moved for 60 ps with the pump held for 40 cycles, loss of lock, relock within 200 reference cycles in the same band, EVENTS counts one loss | 7 |
| harmonic | tt, 3.0 GHz | line forced into band 7 at three half periods, harm seen, preset, relock in band 1 | 9 |
| standby | tt, 2.0 GHz | en_line and en_loop low, clk_div running, vctrl and band kept for 2 us, relock within 200 reference cycles of the wake write | 11 |
| refstop | tt, 2.0 GHz, back at 2.4 GHz | ckp stopped for 2 us, STATUS shows the stop, calibration restarts, lock in the band for 2.4 GHz, clear of the seen bit | 8 |
| regs | tt, 2.0 GHz, cfg_clk 133 MHz | reset values, SCRATCH, STATUS, BANDSTAT, EVENTS, held band 2, search again, run low and high | 18 |
| regs_fast_bus | tt, 1.6 GHz, cfg_clk 1 GHz | as regs, with held band 5 and a bus clock faster than clk_div | 18 |
| hold_with_run | tt, 2.0 GHz, cfg_clk 133 MHz | from lock, CTRL = 0x04, BAND = 2 and CTRL = 0x0D written back to back, first release and lock in band 2, no window step, cal_fail low, lock held for 1 us, BANDSTAT | 9 |
| hold_with_run_fast_bus | tt, 1.6 GHz, cfg_clk 1 GHz | as hold_with_run, with held band 5 | 9 |

The phase step in phase_loss holds the pump off, because the loop alone pulls a 60 ps error back inside the monitor's window in about three logic cycles, under the 4-cycle rule. The harmonic case forces the band seen by the model, as a fault on the analog side, because no band of the tt tables holds both the right lock point and the harmonic one. It also holds the pump off for four reference cycles while vctrl is set to the harmonic point, so that the detector restarts with P4 paired one period late.

The reset test, model/tb_reset.sv, drives rxdll_ctrl alone. It asserts rst_n from power-up with both clocks running and samples the 21 output bits twice during reset and at 400 clk_div edges after release. It then asserts reset again with both clocks stopped, samples once, and samples at 100 edges after the second release. reset_unknowns is the sum of unknown bits over those 503 samples.

`signoff sim signoff/rxdll.toml logic --corner tt_0p70v_25c` gave failures = 0, reset_unknowns = 0 and cases = 15 in 10.2 CPU s. The planted fault tests/faults/logic_band_search.patch makes the search release one band slower than the first late band. Applied to a copy, the logic bench then gave failures = 8 (the search's band in every cold case and in band_step, an extra window step at 2.0 and 2.4 GHz, and the band of the second search in regs_fast_bus). A copy with the reset of cfg_rdata removed gave reset_unknowns = 8 in the reset test.

The model's own cases were run by hand with tb_model. At 50.5 % duty the cold lock took 224 to 541 ns over the three parameter files at 1.6, 2.0 and 2.4 GHz, the longest at ff and 1.6 GHz in band 7. At 50 % duty and 2.4 GHz every start phase from 0 to 7/8 of a period gave the expected first sign with each file. These are model figures, with the parameter files of section 8.1, and not the model bench's.
