# Charge pump: servo and dump buffer starved in the low window

## 1 Observation

The pump was first designed for vctrl near 0.45 V. Once the delay line fixed the window at 0.279 to 0.379 V (tt), the closed loop at tt showed two faults. The servo amplifier moved vbp at only about 4 mV/ns, and the dump buffer barely followed vctrl. When the loop deck was started with `uic`, vbp was still at 0.61 V after 15 ns against 0.39 V in the operating point, and dump stayed near 0 V. With the pump enabled and fb 40 ps late, vctrl fell from 0.303 V to 0.157 V in 17 ns although the up pulses were the wider ones.

## 2 Cause

Both amplifiers had an NMOS input pair. With its gates near 0.3 V the pair ran in weak inversion and left 18 mV (servo) and 34 mV (dump buffer) across its tail device, so the tails carried a small part of their current. The servo capacitor was returned to vdd, so a supply step from all-zero nodes put vbp at vdd and switched the sources off. The starved servo then took tens of nanoseconds to pull vbp down. While the sources were off, the dump sink held dump at 0 V, and every up pulse delivered almost no charge while every dn pulse delivered its full charge.

## 3 Fix

Each amplifier now has a PMOS input pair in parallel with its NMOS pair, with both outputs on the same node. The PMOS tails copy the ibias diode. The NMOS pair carries the top of the vctrl range and the PMOS pair the bottom. In a DC sweep from 0.2 to 0.44 V, one of the two tails kept at least 94 mV across it at every corner, against 18 mV before. The servo tails were raised to 20 uA each for slew. The 0.5 pF servo capacitor and the 1 pF dump capacitor are each split equally between vdd and vss, so a supply step leaves vbp and dump near vdd/2 rather than at a rail. The total capacitance, and with it the servo's dominant pole, is unchanged. The wider dn driver pull-down (Nn_dg) was trimmed from four fins to three to bring the net switching charge back to zero at the new vmid.

The pump now contains 72 transistors (ten more than before) and draws 140 uA of amplifier bias besides the 200 uA pump current. A 100 mV step of vctrl with up held on settles on vbp within about 0.7 ns at tt, with an overshoot of 13 mV on the replica node.

## 4 Results

The pump testbench gave the following figures. Currents are at vlo, vmid and vhi from the loop filter divider, and the start-up case begins with every node at 0 V except vctrl, with en held low for 20 ns.

| Figure                  | tt 0.70 V 25 C | ss 0.665 V 125 C | ff 0.735 V -40 C |
|-------------------------|---------------:|-----------------:|-----------------:|
| Up current at vlo (uA)  | 187.9          | 171.8            | 196.9            |
| Up current at vhi (uA)  | 193.7          | 181.4            | 202.2            |
| Up/dn match (%)         | 0.26           | 0.26             | 0.38             |
| Net charge (fC)         | -0.023         | -0.058           | -0.051           |
| Start-up settling (ns)  | 3.3            | 5.4              | 2.5              |
| vctrl drift, en low (mV)| 0.18           | 0.18             | 0.23             |

The closed pump with the detector and loop filter was rerun from all-zero nodes at tt with fb 40 ps late and en raised just before the first ref edge at 5 ns. vctrl rose from 0.303 V at 5 ns to 0.419 V at 20 ns, which is 3.8 mV a cycle as expected. If en rises together with the first ref edge, that edge is lost and the first fb edge gives a dn pulse of about 340 ps, so vctrl first falls by about 43 mV before it rises.

Note that a standalone `op` of the pump testbench failed at one vctrl value (0.2690 V) while the transient operating point of the same deck converged. The testbench now reads the divider levels from the first point of a short transient.
