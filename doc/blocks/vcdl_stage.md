# vcdl_stage: current-starved delay stage

## 1 Design

The stage is a pair of inverters, one for each output, each driven from the opposite input. The switching devices have six fins, so the edge is set by the starved current and not by the switch. Each pull-down is a bank of four starvers (nfin 2, l=40n) on vctrl, repeated to halve their threshold offset. Each pull-up is a bank of four pmos starvers mirrored 2:1 from a replica (pbias_r or pbias_f), which is half a pull-down bank with a diode load, so the rising edge follows vctrl and the trims as the falling edge does.

A current that does not follow vctrl flows beside each starver bank. It is made of a floor device (nfin 2, l=200n, gate at vdd, about 20 uA) and the trim bank (four nfin 1 devices, l=40n), and together they carry about 60 % of the current at vmid. The starvers alone would give a stage gain falling from about 25 to 12 /V across the window. The fixed share holds it near 4 /V, and this gain sets the main loop's bandwidth. trim_r acts on the transition that follows a rising in_p (out_p rising through pbias_r and out_n falling), and trim_f on the other.

Weak cross-coupled inverters (nfin 1, l=100n) hold the outputs complementary. They are long so that their current stays well below the starved current. Each output carries a fixed 1.7 fF and three band capacitors of 1.4, 2.8 and 5.6 fF, switched to vss by nmos devices of 2, 4 and 8 fins. A band bit high adds its capacitor, so band code 0 is the fastest. The stage contains 54 transistors.

A band switch that closes pulls its floating capacitor node to vss, which disturbs the next edge by up to 5 ps at ss. In the loop the band code changes only before lock, and the tune bench skips one period after every band change.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | in | differential input, rail to rail |
| out_p, out_n | out | differential output, to the next stage and two phase buffers |
| vctrl | in | control voltage, higher is faster |
| trim_r, trim_f | in | trims of the two transitions, higher is faster, mid-range vdd/2 |
| band0, band1, band2 | in | load band code, a bit high adds load |
| vdd, vss | supply | 0.7 V |

## 3 Results

The tune bench runs four stages with their phase buffers, distribution wires and sampler loads, and stage 4 carries two further buffer inputs on each output as in the IP, with vctrl swept over the window (vlo to vhi) in every band and both trims at vdd/2. The stage delay is a quarter of the delay from the replica reference to P4 rising. The gain is K = -d ln(delay) / d vctrl at vlo and vhi in each band. The trim figures come from a second run at the 2 GHz lock point, in which trim_r of the first stage alone is moved and the shift of P4 is read. trim_slow_ps is the shift with trim_r at 0.2 vdd and trim_fast_ps with trim_r at 0.8 vdd. The figures in the next table come from the schematic, `signoff sim signoff/rxdll.toml tune -j 1 --out build/signoff/tune_all`, at wire_scale 1.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| stage delay, band 0 at vhi (ps) | 28.7 | 41.8 | 19.0 |
| stage delay, band 7 at vlo (ps) | 141.1 | 206.1 | 86.8 |
| K, least over bands (/V) | 4.11 | 3.50 | 4.09 |
| K, greatest over bands (/V) | 4.38 | 4.24 | 4.46 |
| kv_spread | 1.065 | 1.211 | 1.091 |
| 2 GHz lock point (band, vctrl) | 3, 0.345 V | 1, 0.326 V | 6, 0.342 V |
| trim_ps_per_mv at vdd/2 | 0.180 | 0.159 | 0.223 |
| trim_slow_ps | 17.0 | 16.4 | 21.6 |
| trim_fast_ps | 23.1 | 20.4 | 25.9 |

Over the three corners at both wire loads, K lies between 3.50 and 4.46 /V, a spread of 1.27:1. The band ranges and the figures with every wire load doubled are given in RXDLL lock range and wire-load sensitivity, sections 1 and 2. In the closed loop the decay per cycle implies a larger gain than K at the lock point (doc/notes/loop-fast-corner.md), which the filter capacitor was sized from.

The trim range of one stage is below the +/-25 ps of the spacing budget (RXDLL architecture, section 3) on the slow side at every corner, and on the fast side at tt and ss. The bench does not measure mismatch, supply sensitivity, noise or power, and trim_f is held at vdd/2 in every run.
