# RXDLL receive clock generator

RXDLL generates the eight sampling phases of a four-lane, 8 Gb/s forwarded-clock receiver on
ASAP7 (0.7 V +/- 5 %, -40 to 125 C). A delay-locked loop of four differential current-starved
stages locks to half the period of the 1.6 to 2.4 GHz forwarded clock, so its true and
complementary outputs give phases P0 to P7 spaced T/8 (52 to 78 ps). A second, continuous
loop in transistors equalises the eight intervals: a delay-variance voltage converter (dvvc)
turns each interval into charge, and an averager compares it with the mean of all eight and
moves the stage's rising-edge and falling-edge trims. Circuits are hand-written SPICE for
ngspice, one block a file in spice/.

## 1 Block diagram

```
 ckp/ckn --> ckin_buf --ref_p/ref_n--> [stage1]-->[stage2]-->[stage3]-->[stage4]
               |   |                      |  each stage: vctrl, trim_r, trim_f, band[2:0]
               |   +--ref_pd--> replica phase_buffer --> ref_fb --+
               |                                                  v
               +--ref_div--> div4 --> clk_div          pfd <-- P4 (phase_buffer of stage 4)
                                |                        | up/dn
                                v                        v
                           eq_clockgen            charge_pump --> vctrl (loop_filter, 2 pF)
                                | phi1..3                            |
               P0..P7 --> dvvc x4 --> averager x4 --> trims      vctrl_window --> below/above
               P1..P4, ref_fb --> phase_monitor --> early, inwin, harm
               ibias --> bias --> icp (pump), ieq (equaliser)
 each P(k): phase_buffer --> distribution wire --> four lane samplers
```

## 2 Results

The figures below come from the schematic (no layout exists) at tt_0p70v_25c and 2 GHz.
Each names the run that made it.

The main figures of the closed loop at the typical corner are given in the next table. They
come from the loop bench (`signoff run signoff/rxdll.toml`, bench loop, tt_0p70v_25c), a run of
126 reference cycles with trap at 200 steps a cycle, started from band 3 with vctrl 23 mV below
its lock point, so that P4 starts 43 ps late, on the schematic. doc/lock_tt.png shows the lock
transient of that run, and doc/tune_tt.png the tuning curves of the tune bench at tt.

| Figure | Value | Limit |
|---|---|---|
| Locked (detector error under 2 ps peak to peak over the last 64 cycles) | yes | lock |
| Static phase error at the detector | -0.09 ps | +/- 8 ps (at ss) |
| Deterministic jitter, worst phase, peak to peak | 0.80 ps | 1.5 ps |
| Loop bandwidth (from the decay per cycle, 0.858) | 49.0 MHz | 20 to 50 MHz |
| Power from vdd, with phase buffers and sampler loads | 0.84 mW | 35 mW |
| Worst adjacent spacing error, no mismatch | 2.25 ps | (3 ps applies with mismatch) |
| Insertion delay from ckp to the phases, less k T/8 | 38.2 ps | none |
| Transistors in the deck | 957 | |
| CPU time of the run | 1467 s | |

The loop also locks at ss_0p665v_125c and ff_0p735v_m40c in the same sign-off run. At the fast
corner the bandwidth (65.4 MHz) and the deterministic jitter (1.68 ps) miss their limits. The
corners, the block benches and every row of the specification are listed with their sources in
doc/datasheet.md. Rows not yet met or not yet built are in
signoff/pending.

## 3 Set-up

Two commands cover normal use. Both need ngspice 45 with OSDI, the ASAP7 kit under
`$PDK_ROOT` and the `signoff` command on the path (see section 4).

```
make loop     # closed-loop lock run at tt_0p70v_25c
make test     # unit tests, then signoff run signoff/rxdll.toml, then the pending list
```

`make tune`, `make pump`, `make clocks`, `make eqcheck` and `make start` run one block bench at
one corner (`CORNER=ss_0p665v_125c` selects another). `.ci/run` installs the Python packages
of requirements.txt and calls `make test`.

## 4 Sign-off

The project needs the `signoff` command, which runs the benches of signoff/rxdll.toml at the
typical, slow and fast corners and holds every figure to the specification's limits
(signoff/rxdll.limits.toml, a locked copy). The last line of a run is its verdict, and only
SIGNOFF PASS is signed off. Rows and parts not yet met or not yet built are listed, each with
its reason, in signoff/pending, which `make test` prints after every run.

## 5 Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | rows, sources and per-block figures |
| doc/design_review.rst | plan review findings and the runs that cover them |
| doc/blocks/ | one description a block |
| doc/notes/ | design failures, each with its cause and fix |
