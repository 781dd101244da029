# RXDLL datasheet

## 1 Design

RXDLL is the receive clock generator of a four-lane forwarded-clock receiver at 8 Gb/s per
lane. The forwarded clock (ckp, ckn) enters ckin_buf, which drives a delay line of four
differential current-starved stages (vcdl_stage). The main loop (pfd, charge_pump and the
2 pF capacitor of loop_filter) sets the line to half a period by aligning the fourth stage's
buffered output P4 with the buffered complementary reference ref_fb. The true and
complementary outputs of the four stages give eight phases, P0 to P7, each driven to four
lane samplers by its own phase_buffer.

A second loop equalises the eight intervals between adjacent phases. Each dvvc converts the
two intervals that end at its stage's outputs into charge from a shared 40 uA source, during
a window of exactly two reference periods. The eight copy capacitors are shared on a mean bus,
which then holds the charge of T/8 exactly. Each averager compares its stage's two interval
charges with the mean bus and moves the stage's trims (trim_r for the edge family of a rising
ckp, trim_f for the other), and a slow common-mode path pulls the mean trim to vdd/2. The
equaliser updates once every eight reference periods, clocked by eq_clockgen from clk_div.

Eight switched-capacitor load bands (band code 0 fastest) cover process and temperature, and
vctrl covers the range within a band. The usable window of vctrl is vmid +/- 0.0714 vdd with
vmid = 0.47 vdd, made by the divider of loop_filter. vctrl_window flags vctrl below vlo or
above vhi. div4 divides the reference by four for the logic and never stops. phase_monitor
samples P1 to P4 at the reference edge for band search, lock detection and harmonic-lock
detection. bias mirrors the 20 uA input to the pump (icp) and the equaliser (ieq).

## 2 Ports

The IP's analog top level (spice/rxdll.sp, subcircuit rxdll) has the ports in the next table.
The logic-side pins are driven by the benches until rxdll_ctrl exists.

| Port | Direction | Description |
|---|---|---|
| ckp, ckn | in | forwarded clock, rail-to-rail differential, 1.6 to 2.4 GHz |
| ibias | in | 20 uA from the chip's bias block, flowing into the pin |
| p0 to p7 | out | phases, P(k) at k T/8 plus the insertion delay (28.6 to 53.8 ps, section 3.2) after the rising ckp crossing |
| clk_div | out | f_ref/4, runs whenever ckp runs |
| en | in | bias enable (power-down when low) |
| en_line | in | line and detector enable, captured on ckp |
| en_loop | in | detector and pump enable; low clears the detector and parks the pump |
| preset | in | high connects vctrl to vmid |
| band0 to band2 | in | load band code, 0 is the fastest |
| eq_en | in | equaliser clock enable; low holds every trim |
| eq_preset | in | high holds every trim at vdd/2 |
| early, inwin, harm | out | monitor flags, registered on the reference edge |
| below, above | out | vctrl outside the window |
| vdd, vss | supply | 0.7 V +/- 5 % |

## 3 Results

### 3.1 Specification rows

Every row of the specification and of the project's own configuration is given in the next
table, as the sign-off run of this revision (`make test`, which calls `signoff run
signoff/rxdll.toml`) reported it. Every measured figure comes from the schematic, because no
layout exists. A row marked not measured has no bench yet and stands in signoff/pending with
its reason, as do the three rows missed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Closed loop on transistors locks and holds lock, typical corner | at least 1 | 1 |  | tt_0p70v_25c | 1 | 1 | met on the schematic |
| Closed loop on transistors locks and holds lock | at least 1 | 1 |  | tt_0p70v_25c | 1 | 1 | met on the schematic |
| Lowest reference frequency reached inside the control window | at most 1.6 | 1.4622 | GHz | ff_0p735v_m40c | 0.61153 | 1.4622 | met on the schematic |
| Highest reference frequency reached inside the control window | at least 2.4 | 3.0891 | GHz | ss_0p665v_125c | 3.0891 | 6.855 | met on the schematic |
| Least overlap of adjacent bands, of the narrower band's range | at least 10 | 28.997 | % | ss_0p665v_125c | 28.997 | 60.352 | met on the schematic |
| Lowest reference frequency, every wire load doubled | at most 1.6 | 1.4444 | GHz | ff_0p735v_m40c wire_scale=2.0 | 0.60041 | 1.4444 | met on the schematic |
| Highest reference frequency, every wire load doubled | at least 2.4 | 2.7418 | GHz | ss_0p665v_125c wire_scale=2.0 | 2.7418 | 6.1018 | met on the schematic |
| Least band overlap, every wire load doubled | at least 10 | 40.864 | % | ss_0p665v_125c wire_scale=2.0 | 40.864 | 67.264 | met on the schematic |
| Worst adjacent phase spacing error after equalisation, 20 mV sigma mismatch | at most 3 |  | ps |  |  |  | not measured |
| Worst adjacent phase spacing error after equalisation, stretch goal | at most 1.5 |  | ps |  |  |  | not measured (stretch) |
| Worst spacing error left from a fixed stage offset and 1 % input duty error | at most 1 |  | ps |  |  |  | not measured |
| Equaliser residual, every wire load doubled | at most 1 |  | ps |  |  |  | not measured |
| Static phase error at the detector, untrimmed | at least -8, at most 8 | -0.289 | ps | ss_0p665v_125c | -0.289 | -0.289 | met on the schematic |
| Deterministic jitter, peak to peak, worst phase | at most 1.5 | 1.681 | ps | ff_0p735v_m40c | 0.796 | 1.681 | missed on the schematic |
| Loop bandwidth from the transistor phase-step response at 2 GHz | at least 20, at most 50 | 65.42 | MHz | ff_0p735v_m40c | 34.22 | 65.42 | missed on the schematic |
| Power with phase buffers and sampler loads | at most 35 | 0.837 | mW | tt_0p70v_25c | 0.837 | 0.837 | met on the schematic |
| Largest difference of model and transistor phase-step responses | at most 20 |  | % |  |  |  | not measured |
| Cold lock with band search, worst of 1.6, 2.0 and 2.4 GHz | at most 1 |  | us |  |  |  | not measured |
| Relock from standby, reference cycles, worst of 1.6, 2.0 and 2.4 GHz | at most 200 |  | cycles |  |  |  | not measured |
| Random jitter from 1 MHz to 1 GHz, estimated from sensitivities and device noise | at most 3 |  | ps |  |  |  | not measured |
| Lowest loop bandwidth over 1.6 to 2.4 GHz and every band used | at least 20 |  | MHz |  |  |  | not measured |
| Highest loop bandwidth over 1.6 to 2.4 GHz and every band used | at most 50 |  | MHz |  |  |  | not measured |
| Failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of rxdll_ctrl, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of rxdll_ctrl, slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| Violations of the routed rxdll_ctrl | at most 0 |  |  |  |  |  | not measured |
| Spread of the line's gain d ln(delay)/d vctrl over window edges and bands | at most 1.45 | 1.2026 |  | ss_0p665v_125c | 1.0729 | 1.2026 | met on the schematic |
| Worst up-down current mismatch of the pump over the vctrl window | at most 1 | 0.381 | % | ff_0p735v_m40c | 0.2609 | 0.381 | met on the schematic |
| Net switching charge of the pump a cycle with aligned detector inputs | at least -0.1, at most 0.1 | -0.05759 | fC | ss_0p665v_125c | -0.05759 | -0.02323 | met on the schematic |
| clk_div keeps running while en_line holds the line and detector off | at least 1 | 1 |  | tt_0p70v_25c | 1 | 1 | met on the schematic |
| Pulses under 0.4 T on ref_p, ref_n or ref_pd over enables and disables | at most 0 | 0 |  | tt_0p70v_25c | 0 | 0 | met on the schematic |
| First ref_pd edge follows the first ref_p edge by T/2 at every release time | at least 1 | 1 |  | tt_0p70v_25c | 1 | 1 | met on the schematic |
| Releases of the closed loop, at eight phases of ckp, whose first correction has the wrong sign | at most 0 | 0 |  | tt_0p70v_25c | 0 | 0 | met on the schematic |
| Update of the trim that ends a 5 ps long interval, per update, open loop | at least 1 | 1.1777 | mV | ss_0p665v_125c | 1.1777 | 18.409 | met on the schematic |
| Update of the trim that ends a 5 ps short interval, per update, open loop | at most -1 | 0.2211 | mV | ss_0p665v_125c | -13.65 | 0.2211 | missed on the schematic |
| Rest point of the mean trim against vdd/2 | at least -10, at most 10 | 4.24 | mV | ss_0p665v_125c | 0.659 | 4.24 | met on the schematic |

### 3.2 Closed loop at each corner

The loop bench runs the whole transistor deck at 2 GHz for 126 reference cycles (trap, 200
steps a cycle), from a preset band and a vctrl below the lock point, so that P4 starts late
(43 ps at tt and at ss, 96 ps at ff), and measures over the last 64 cycles. Its figures at each corner, from the same
sign-off run, are given in the next table.

| Figure | Unit | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|---|
| Locked (1 = yes) |  | 1 | 1 | 1 |
| Static phase error at the detector | ps | -0.089 | -0.289 | 0.074 |
| Deterministic jitter, worst phase | ps | 0.796 | 1.174 | 1.681 |
| Loop bandwidth | MHz | 48.98 | 34.22 | 65.42 |
| Phase-error decay per reference cycle |  | 0.8576 | 0.8982 | 0.8148 |
| Worst adjacent spacing error, no mismatch | ps | 2.248 | 4.171 | 1.812 |
| Insertion delay from ckp, less k T/8 | ps | 38.21 | 53.8 | 28.62 |
| Power from vdd | mW | 0.837 | 0.69 | 1.036 |
| Transistors in the deck |  | 957 | 957 | 957 |
| CPU time of the run | s | 1467.0 | 1254.2 | 1859.8 |

The insertion delay is the common delay from the rising ckp crossing to the phases (the
phase-buffer outputs), less
k T/8, so P(k) arrives at k T/8 plus 28.6 to 53.8 ps over the three corners. The lanes must
centre their data on that. The bandwidth comes from the median ratio of the phase error in
consecutive cycles while it exceeds 2 ps, through the -3 dB point of the sampled first-order
loop. The median leaves out the cycles in which an equaliser update lands.

### 3.3 Lock range and wire load

Each band's range at each corner, and the movement of every range margin with every wire load
doubled, are given in doc/bands.md.

## 4 Not yet built

The logic (rxdll_ctrl), the real-number SystemVerilog model with its random-jitter budget, the
mismatch and equaliser benches, the OpenROAD flow and the four planted faults are not built.
Their rows are listed in signoff/pending, and section 3.1 shows them as not measured.

