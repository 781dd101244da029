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
| p0 to p7 | out | phases, P(k) at k T/8 plus the insertion delay after the rising ckp crossing |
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

RESULTS_SECTION
