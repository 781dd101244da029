# vcdl_stage: edge replicas in front of stage 1

## 1 Observation

With stage 1 driven by ckin_buf, the nominal line's own interval error at its 2 GHz lock point was 3.77, 3.79 and 4.12 ps rms at tt, ss and ff, with P0 to P1 about 7 ps short (doc/notes/vcdl_stage-drain-fins.md). One replica stage on vctrl and the band, driving stage 1 and the reference replica buffer from its complementary output, brought it to 1.49 ps at tt and 2.22 ps at ss. The stage delays then alternated along the line, for example 60.7, 64.6, 62.1 and 63.8 ps at tt in band 3.

All figures in this note come from the line deck (benches/line.sp, schematic) with the mismatch bench's search for zero detector error, `signoff sim sweeps/rxdll_line_nominal.toml line_nominal --corner CORNER` or the same search run on a trial netlist.

## 2 Cause

A stage's rising output follows both its falling input (through the switch) and its rising input (through the other side's falling output and the keeper). How far the falling input leads the rising one therefore sets part of the delay, about -0.75 ps per ps of lead, and the stage hands on a lead of its own that depends on the one it received, with a slope of about -0.55 at tt and -0.7 at ss. In a chain the lead settles to about 6 ps at tt in band 3 and 1.7 ps in band 0. ckin_buf's outputs cross with almost no lead, so a replica driven by them hands on about 9.5 ps, and the error rings through the line with the opposite sign at every stage. A fixed lead built into ckin_buf would not follow the band.

Two smaller causes were found on the way. A buffer input on stage 4's outputs loads more than a stage input does, because its middle node swings faster than a starved output, so stage 4 ran long and stage 3 short. The replicas' trim divider first had a 1 ns time constant and was still settling in the measured cycles, which made the first trials look better than they were.

## 3 Fix

Two replica stages (xs6 and xs0) stand in front of stage 1, and stage 4 drives a fifth stage (xs5) with one buffer input a side. xs0 carries the loads of every stage, with the reference replica buffer on s0n and a dummy buffer input on s0p. xs6 drives xs0's input alone, because its lighter load brings its own lead closer to the settled value. The replicas' trims sit at vdd/2 on a 4 kohm divider with 20 fF. xs6 and xs5 only shape edges, so their control input sits on the same divider, which keeps their gate load off vctrl: with all seven stages on vctrl the model bench read model_bandwidth_low of 19.955 MHz at ss once the model's capacitance took in the line's load. The trials are given in the next table (rms of the eight interval errors, ps).

| Line | tt | ss | ff |
|---|---:|---:|---:|
| stage 1 on ckin_buf (2074b09) | 3.77 | 3.79 | 4.12 |
| one replica, buffer inputs on stage 4 | 1.16 | 1.63 | 0.83 |
| one replica, load stage | 1.49 | 2.22 | |
| two replicas with buffer inputs, load stage | 0.84 | 1.40 | 0.35 |
| two replicas, xs6 without buffer inputs, load stage (5453738) | 0.53 | 0.84 | 0.28 |
| the same with the present band ladder (80c6f6d) | 0.48 | 0.81 | 0.28 |
| the same with xs6 and xs5 at vdd/2 instead of vctrl (2520eee) | 0.54 | 0.81 | 0.48 |

The second row was read while the divider still settled, and is not comparable with the others. What is left comes mostly from P0 to P1 against P4 to P5: ckin_buf's second pair of edges (ref_p falling, ref_n rising), which starts s0n and so the reference, arrives 1.3 to 1.6 ps later than its first pair at ss. One more fin on the clocked device of the NAND's and the NOR's parallel pair overshot it, to -2.0 ps at ss and 4.7 ps on P0 to P1, so ckin_buf is unchanged.

The three added stages raise the stages' power by about three quarters and put about 0.14 pF of gate on vctrl instead of 0.11 pF, and their own mismatch raises the line's untrimmed sigma by 0.5 to 0.6 ps (RXDLL line mismatch budget, section 2). The line deck stalled under trap with the replicas in at tt and ff, so it runs gear, which gave the same intervals within 0.03 ps.
