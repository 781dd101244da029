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
 ckp/ckn --> ckin_buf --ref_p/ref_n--> [stage1]-->[stage2]-->[stage3]-->[stage4]
               |   |                      |  each stage: vctrl, trim_r, trim_f, band[2:0]
               |   +--ref_pd--> replica phase_buffer --> ref_fb --+
               |                                                  v
               +--ref_div--> div4 --> clk_div          pfd <-- P4 (phase_buffer of stage 4)
                                |                        | up/dn
                                v                        v
                      eq_clockgen (on P0)        charge_pump --> vctrl (loop_filter, 2.35 pF)
                                | phi1..3                            |
               P0..P7 --> dvvc x4 --> averager x4 --> trims      vctrl_window --> below/above
               P1..P4, ref_fb --> phase_monitor --> early, inwin, harm
               ibias --> bias --> icp (pump), ieq (equaliser)
 each P(k): phase_buffer --> distribution wire --> four lane samplers
 clk_div, flags --> rxdll_ctrl --> en, en_line, en_loop, preset, band, eq_en, eq_preset
 cfg bus (cfg_clk) --> registers of rxdll_ctrl
```

## 2 Results

The figures below come from the sign-off run of revision 65f26cb (`.ci/run` on a clean clone,
which calls `make test` and so `signoff run signoff/rxdll.toml`). Loop, mismatch, block and
power figures come from the schematic (no layout exists). Lock times, relock cycles and the
model's bandwidths come from the real-number model fitted to the schematic's block runs at each
corner, and the random jitter is an estimate from simulated sensitivities and device noise.
The main figures are given in the next table.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c | Limit |
|---|---:|---:|---:|---|
| Closed loop on transistors locked | yes | yes | yes | lock |
| Static phase error at the detector (ps) | -0.037 | -0.007 | -0.121 | +/- 8 (at ss) |
| Deterministic jitter, worst phase (ps) | 0.525 | 0.573 | 0.859 | 1.5 |
| Loop bandwidth at 2 GHz (MHz) | 38.11 | 25.52 | 47.97 | 20 to 50 |
| Model against transistors on the same phase step (%) | 3.91 | 3.87 | 1.98 | 20 |
| Worst adjacent spacing error, no mismatch (ps) | 2.201 | 3.566 | 1.852 | 1.0 (own row, missed) |
| Power with phase buffers and sampler loads (mW) | 0.996 | | | 35 (at tt) |
| Cold lock with band search, worst (us, model) | 0.409 | 0.337 | 0.542 | 1 |
| Relock after 10 us of standby (cycles, model) | 86 | 86 | 86 | 200 |
| Loop bandwidth over 1.6 to 2.4 GHz and bands (MHz, model) | 27.4 to 33.5 | 20.4 to 23.8 | 34.6 to 45.4 | 20 to 50 |
| Random jitter, 1 MHz to 1 GHz (ps rms, estimate) | 0.57 | 0.71 | 0.43 | 3 |
| Untrimmed interval sigma under mismatch, worst of seeds 101 to 105 (ps) | 17.93 | 17.15 | 18.95 | 3 (own row, missed) |
| Static phase error under mismatch, worst seed (ps) | 3.02 | 4.29 | 2.33 | +/- 8 (own row) |
| Seeds holding lock by rxdll_ctrl's rule under mismatch | 5 of 5 | 5 of 5 | 5 of 5 | 5 of 5 (own row) |
| Least band overlap inside the window narrowed by the comparators' offset (%) | 37.7 | 11.7 | 53.7 | 10 (own row) |
| Logic bench failures, unknowns after reset | 0, 0 | | | 0 |

In that run the start bench stopped on a too-small time step at tt, and it met its row there
in the run of revision f0dedb8, which repeats such a release with half the step. Every range and
band-overlap row holds at every corner, also with every wire load doubled. The rows missed
without mismatch are the loop's spacing and eq_short_interval at ss, because the equaliser in
the IP still senses the wrong edges and its loop gain at ss is about 0.05 an update. Three
attempts at a reworked equaliser failed to hold lock in the closed loop, so none is in the IP
(doc/notes/equaliser-closed-loop.md, doc/notes/equaliser-gain-spread.md).

Under a 20 mV sigma threshold offset on every transistor (the mismatch bench, doc/mismatch.md)
the pump and detector, rebuilt from repeated single-fin instances, hold the static phase error
to 1.2 to 1.6 ps sigma (doc/mismatch_budget_loop.md), and every seed holds lock at every
corner. The line is still the first design's, whose untrimmed interval error misses its row.
A line rebuilt from repeated instances met its budget of 3 ps sigma alone in two attempts
(doc/mismatch_budget.md), but the model's bandwidth at ff lay 20 % from the transistor loop's
with it, so it is not in the IP (doc/notes/vcdl_stage-loop-bandwidth.md). The equalised
spacing under mismatch, the equaliser bench and the OpenROAD flow are not built. Each missed
or missing row stands in signoff/pending with its reason, and doc/datasheet.md gives every row
at every corner.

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

The sign-off run of revision f0dedb8 (`.ci/run` on a clean clone, 8 cores) took 6 minutes of
wall time, and its benches and fault reruns 34 CPU minutes against the budget of 220. Its
verdict was SIGNOFF OPEN: the spec check was open (49 of 58 items passed), with every failure
on signoff/pending, and both planted faults were caught (the pump mirror fault took the model's
lowest bandwidth at ss to 13.07 MHz, and the band-search fault failed the logic bench). Every
row's figure equals that of the run of revision 65f26cb where that run gave one, from which doc/cpu_budget.md is
priced (54 CPU minutes, with other jobs on the machine). That machine ran the benches about four
times faster than the one of the run of bf8e591 (158 CPU minutes in 26.5 minutes), so the same
run would take about 215 CPU minutes there.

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
