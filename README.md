# RXDLL receive clock generator

RXDLL generates the eight sampling phases of a four-lane, 8 Gb/s forwarded-clock receiver on
ASAP7 (0.7 V +/- 5 %, -40 to 125 C). A delay-locked loop of four differential current-starved
stages locks to half the period of the 1.6 to 2.4 GHz forwarded clock, so its true and
complementary outputs give phases P0 to P7 spaced T/8 (52 to 78 ps). A second, continuous
loop in transistors equalises the eight intervals: a delay-variance voltage converter (dvvc)
turns each interval into charge, and an averager compares it with the mean of all eight and
moves the stage's rising-edge and falling-edge trims. Circuits
are hand-written SPICE for ngspice, one block a file in spice/. The control logic, rxdll_ctrl,
is SystemVerilog in rtl/, and a real-number model of the analog part runs around it in model/.

## 1 Block diagram

```
 ckp/ckn --> ckin_buf --ref_p/ref_n--> [xs6]-->[xs0]-->[stage1]-->...-->[stage4]-->[xs5]
               |                                 |        each stage: vctrl, trim_r, trim_f, band[2:0]
               |                                 +--s0n--> replica phase_buffer --> ref_fb --+
               |                                                                             v
               +--ref_div--> div4 --> clk_div          pfd <-- P4 (phase_buffer of stage 4)
                                |                        | up/dn
                                v                        v
                      eq_clockgen (on P0)        charge_pump --> vctrl (loop_filter, 2.05 pF)
                                | phi1..3                            |
               P0..P7 --> dvvc x4 --> averager x4 --> trims      vctrl_window --> below/above
               P1..P4, ref_fb --> phase_monitor --> early, inwin, harm
               ibias --> bias --> icp (pump), ieq (equaliser)
 each P(k): phase_buffer --> distribution wire --> four lane samplers
 clk_div, flags --> rxdll_ctrl --> en, en_line, en_loop, preset, band, eq_en, eq_preset
 cfg bus (cfg_clk) --> registers of rxdll_ctrl
```

## 2 Results

The figures below come from the sign-off run of revision 88f5061 (`.ci/run` on a clean clone
with an empty HOME, which calls `make test` and so `signoff run signoff/rxdll.toml`). Loop,
mismatch, block and power figures come from the schematic (no layout exists). Lock times, relock
cycles and the model's bandwidths come from the real-number model fitted to the schematic's
block runs at each corner, and the random jitter is an estimate from simulated sensitivities and
device noise. The main figures are given in the next table.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---:|---:|---:|---|
| Closed loop on transistors locked | yes | yes | yes | lock |
| Static phase error at the detector (ps) | 0.067 | 0.098 | 0.029 | +/- 8 (at ss) |
| Deterministic jitter, worst phase (ps) | 0.459 | 0.466 | 0.460 | 1.5 |
| Loop bandwidth at 2 GHz (MHz) | 36.18 | 24.11 | 47.75 | 20 to 50 |
| Model against transistors on the same phase step (%) | 11.37 | 19.31 | 6.99 | 20 |
| Worst adjacent spacing error, no mismatch (ps) | 0.517 | 2.016 | 1.403 | 1.0 (own row, missed at ss and ff) |
| Power with phase buffers and sampler loads (mW) | 2.86 | | | 35 (at tt) |
| Cold lock with band search, worst (us, model) | 0.419 | 0.342 | 0.542 | 1 |
| Relock after 10 us of standby (cycles, model) | 86 | 86 | 86 | 200 |
| Loop bandwidth over 1.6 to 2.4 GHz and bands (MHz, model) | 26.0 to 37.2 | 20.6 to 25.2 | 26.9 to 47.7 | 20 to 50 |
| Random jitter, 1 MHz to 1 GHz (ps rms, estimate, delay line only) | 0.28 | 0.37 | 0.31 | 3 |
| Nominal line's own interval error, RMS (ps) | 0.538 | 0.815 | 0.481 | 1.5 (own row) |
| Untrimmed interval sigma under mismatch, worst of seeds 101 to 105 (ps) | 6.77 | 5.98 | 7.55 | 3 (own row, missed) |
| Static phase error under mismatch, closed loop, worst seed (ps) | 3.67 | 4.58 | 3.56 | +/- 8 (own row) |
| Seeds qualifying lock by rxdll_ctrl's count under mismatch | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 (own row) |
| Least band overlap inside the window narrowed by the comparators' offset (%) | 42.3 | 19.8 | 59.0 | 10 (own row) |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0 |

Every range and band-overlap row holds at every corner, also with every wire load doubled. The
line in the IP is rebuilt from repeated one-fin instances, with two edge-replica stages in front
of stage 1 and a load stage after stage 4, which bring its own interval error without mismatch
to 0.5 to 0.8 ps rms (doc/notes/vcdl_stage-edge-replicas.md). The loop and the model fit the
main loop's decay by least squares over 31 held cycles (doc/notes/loop-bandwidth-median.md),
and the model's filter capacitance includes the running line's own load on vctrl
(doc/notes/model-capacitance-line-load.md). The rows missed without mismatch are the loop's
spacing at ss and ff and eq_short_interval at ss, because the equaliser in the IP still senses
the wrong edges and its loop gain at ss is about 0.05 an update, and model_vctrl_slope at tt and
ff, where the smallest phase errors step vctrl more than the model's held pump current does.

Under a 20 mV sigma threshold offset on every transistor (the mismatch bench, doc/mismatch.md)
every seed qualifies lock by rxdll_ctrl's own count of 16 clk_div samples, with at most 4.6 ps
of static phase error in the closed loop. The line's untrimmed interval error still misses its
row on seeds 102 to 104 after three attempts. The equalised spacing under mismatch, the equaliser
bench and the OpenROAD flow are not built. Each missed or missing row stands in signoff/pending
with its reason, and doc/datasheet.md gives every row at every corner.

## 3 Set-up

Two commands cover normal use. Both need ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT`, Yosys with its built-in slang front end, Icarus Verilog 12 or later and the
`signoff` command on the path (see section 4).

```
make loop     # closed-loop lock run at tt_0p70v_25c
make test     # synthesis check, unit tests, then signoff run signoff/rxdll.toml, then the pending list
```

`make tune`, `make pump`, `make clocks`, `make eqcheck` and `make start` run one bench at one
corner (`CORNER=ss_0p665v_125c` selects another), as `signoff sim signoff/rxdll.toml model
--corner CORNER` does for the model bench and `signoff sim signoff/rxdll.toml logic --corner
tt_0p70v_25c` for the logic bench. `make synth` runs Yosys on rtl/ and fails on a latch or a
multiple driver. The targets in the
next table run outside CI, and their results are recorded in the document named.

| Target | Run | Record |
|---|---|---|
| crossings | tune, pump, clocks and eqcheck at the four corner crossings | doc/crossings.md |
| loop-range | the loop at 1.6 and 2.4 GHz at tt | doc/notes/loop-range.md |
| phasenoise | the model bench at tt, then the phase-noise plot | doc/phase_noise_tt.png |
| mismatch-budget | the line alone under mismatch, one device group at a time, three corners | doc/mismatch_budget.md |
| mismatch-loop-budget | the detector deck, the window comparators and the monitor's samplers under mismatch | doc/mismatch_budget_loop.md |
| mismatch-seeds | the mismatch bench over seeds 101 to 150 at every corner | doc/mismatch.md, section 5 (the present design and the first design, every corner) |
| mismatch-expand | m=N devices against their expanded instances on the same draw, line deck | doc/mismatch.md, section 4 (the rebuilt line, every corner) |

`.ci/run` installs make and Icarus when they are missing and the Python packages of
requirements.txt, and calls `make test`.

## 4 Sign-off

The project needs the `signoff` command, which runs the benches of signoff/rxdll.toml at the
typical, slow and fast corners, reruns the planted faults of tests/faults/, and holds every
figure to the specification's limits (signoff/rxdll.limits.toml, a locked copy). The last line
of a run is its verdict, and only SIGNOFF PASS is signed off. Rows and parts not yet met or not
yet built are listed, each with its reason, in signoff/pending, which `make test` prints after
every run.

The sign-off run of revision 88f5061 (`.ci/run` on a clean clone with an empty HOME, on a
machine of 8 cores with nothing else running) took 49 minutes of wall time, and its benches and
fault reruns 326 CPU minutes (19540 CPU s). That is 22.0 times the tt loop bench's own 888.9 CPU
s in the same run, inside the budget of 28 times it (doc/cpu_budget.md). Its verdict was SIGNOFF
OPEN: the spec check was open (50 of 60 items passed), with every failure on signoff/pending,
and both planted faults were caught (the pump mirror fault took the model's lowest bandwidth at
ss from 20.64 to 12.00 MHz, and the band-search fault failed 8 checks of the logic bench).
Machines of this kind differ up to fourfold in speed, so CPU is compared as a ratio to the tt
loop bench of the same run.

## 5 Documents

The project's documents are listed in the next table.

| Document | Contents |
|---|---|
| doc/datasheet.md | rows at the three corners with their sources, ports, register map, standby |
| doc/design_review.rst | plan and first-loop review findings and the runs that cover them |
| doc/bands.md | lock range per band and the wire-load sensitivity of the range rows |
| doc/cpu_budget.md | CPU time of every bench, corner and fault rerun of the sign-off run |
| doc/crossings.md | the shortest benches at the corner crossings |
| doc/mismatch.md | the mismatch bench's method, rows and results |
| doc/mismatch_budget.md | the line's interval error under mismatch by device group |
| doc/mismatch_budget_loop.md | the static phase error, window comparators and lock window under mismatch |
| doc/blocks/ | one description a block, rxdll_ctrl and the model bench |
| doc/notes/ | design failures, each with its cause and fix |
