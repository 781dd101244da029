# ckin_buf: clock input buffer

## 1 Design

The forwarded clock enters two inverters (three fins), one for each pin, and a weak cross-coupled pair (one fin) between their outputs holds the two sides complementary. Each side then drives one gate clock inverter (five fins). Every device on the ref_p, ref_n and ref_pd edges is written as one-fin instances (m equal to its fins), so that its threshold offset averages over its fins. This leaves the circuit and its nominal figures unchanged. The gate clock of the ckp side (gate_ck) and that of the ckn side (gate_ckb) clock both the output gates and the enable latches. The divider clock ref_div is a kit inverter (INVx2_ASAP7_75t_L) on gate_ckb, so it is a rail-to-rail copy of ckp that runs whenever ckp runs and is never gated. An inverter of 12 and 10 fins on gate_ck stands in for the kit inverter and the ref_n NOR on gate_ckb, so the two gate clocks carry the same load.

Three latches clocked by ckp capture en_line. The capture latch is a static C2MOS latch that is open while ckp is high. The line latch (open while ckp is low) and the detector latch (open while ckp is high) are dynamic C2MOS latches without feedback, which hold their node for half a period. ref_p is gate_ck ANDed with the line latch, and ref_pd is gate_ckb ANDed with the detector latch, through the same NAND and driver. ref_n is gate_ckb through a NOR with the inverted line enable, so it is held high while the line is disabled.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ckp, ckn | in | forwarded clock, rail-to-rail differential |
| en_line | in | enable of the line and detector paths, asynchronous to ckp |
| ref_p, ref_n | out | inputs of the first edge replica, ckp and ckn while enabled |
| ref_pd | out | copy of ckn gated half a period after ref_p, loaded by one buffer input |
| ref_div | out | ungated copy of ckp for div4 |
| vdd, vss | supply | 0.7 V |

## 3 Operation

While en_line is low, ref_p and ref_pd are low and ref_n is high, and ref_div keeps running. The capture latch closes on each falling ckp edge, so en_line is sampled there and the static latch has the low half-period to resolve. The line latch passes the sample while ckp is low, which means ref_p and ref_n start or stop at the next rising ckp edge with whole pulses. The detector latch passes the line enable half a period later, so the first ref_pd edge is the ckn edge that follows the first ref_p edge, and the last ref_pd pulse follows the last ref_p pulse. The first ref_p edge comes 1 to 1.5 periods after en_line rises, depending on the phase of the release.

In the IP the detector's reference no longer comes from ref_pd. ref_p and ref_n drive the first of two edge replica stages, and the reference replica buffer sits on the complementary output of the second, so ref_fb rises on the falling edge of the ref_p pulse whose rising edge starts P4 (doc/blocks/vcdl_stage.md, section 1). The first pair of edges that the detector sees after a release therefore comes from one ckp edge, as before. What matters now is that ckin_buf's second pair of edges (ref_p falling, ref_n rising) follows its first pair (ref_n falling, ref_p rising) by exactly half a period, because any difference moves P4 against the reference. The second pair passes through the single clocked device of each gate's parallel pair, and the first through the series pair, and at ss the second pair arrives about 1.3 to 1.6 ps later. ref_pd keeps one buffer input of 24+24 fins, as ref_p and ref_n carry the replica's input, so the clocks bench's first-pair check still shows the enable latches' timing.

## 4 Results

The clocks bench (`python3 benches/clocks.py`) drives the pins from ideal 2 GHz pulses with 20 ps edges through INVx2_ASAP7_75t_L. It loads ref_p, ref_n and ref_pd with a 24+24 fin inverter each into 10 fF, as the IP loads them. It releases en_line at eight phases spread over one period and disables it at other phases. The results of `signoff sim signoff/rxdll.toml clocks --corner CORNER` (schematic, revision 19ebf55) are given in the next table.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| ckp crossing to ref_p rising (ps) | 24.97 | 32.40 | 20.08 |
| falling crossing to ref_pd rising (ps) | 25.20 | 32.91 | 20.12 |
| ckp crossing to ref_n falling (ps) | 24.58 | 32.17 | 19.66 |
| skew_ps, ref_pd minus ref_p plus T/2 | 0.23 | 0.51 | 0.04 |
| worst first-pair error (ps) | 0.25 | 0.53 | 0.05 |
| runts on ref_p, ref_n, ref_pd | 0 | 0 | 0 |

A runt is a pulse narrower than 0.4 T, or an excursion that leaves a rail and returns without crossing mid-rail.

## 5 Integration

The interval error that the block adds under mismatch is given in RXDLL line mismatch budget, section 3.

The block contains 52 transistor lines (138 instances) and one INVx2_ASAP7_75t_L. The line and detector latches are dynamic, so the enable state is only defined while ckp runs at 1.6 GHz or more. Its latches have no DC operating point in ngspice, so every deck that contains it must start the transient with `uic`.
