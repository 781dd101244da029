# Clock blocks: transistor count and bench cost

## 1 What was seen

The closed-loop deck of the whole IP costs about 36 us of CPU per transistor per time point, and the clock blocks held 247 transistors (phase_monitor 133, ckin_buf 68 plus one INVx2_ASAP7_75t_L, div4 46). The clocks bench took 118 to 143 CPU seconds per corner with 283 transistors over about 25 ns.

## 2 Cause

Most of the count sat in storage that the function does not need. The phase monitor had six samplers and three more flip-flops to register its outputs, and three samplers for p1 to p3 where one sample of their nand carries the same information. The input buffer and the divider used static latches of ten transistors where a dynamic latch holds long enough at 1.6 GHz and above. The bench spent five periods on each of its eight releases.

## 3 Fix

The monitor now has four TSPC samplers: three on p4 and one whose first stage is a nand of p1 to p3. The samplers drive the outputs directly, so the outputs change after the rising edge of ref. The sample clock is two stages. In ckin_buf only the capture latch stays static, the line and detector latches are dynamic C2MOS, and the latches share the gate clocks. div4 is a Johnson counter of two TSPC flip-flops. The counts are now 68, 52 plus the kit inverter, and 24.

The bench gives each release four periods, drives the monitor through one inverter per input instead of two, and loads ref_pd with two 3+3 fin inverters and ref_p with one 6+6 fin inverter, as at the top level, so the padding capacitor is gone. It holds 174 transistors, and `signoff sim signoff/rxdll.toml clocks` took 50 to 66 CPU seconds over two runs at tt_0p70v_25c, 52 at ss_0p665v_125c and 59 at ff_0p735v_m40c, with every figure passing. The CPU time of one deck varies by about a quarter with the load on the machine.
