# Model: trims droop in standby and relock misses at the slow corner

## 1 What was seen

The model bench runs the standby deck (benches/standby.sp, schematic) at each corner. It holds the four stages, their phase buffers, the bias block and the whole equaliser as in the IP, with the line stopped, the clock generator parked and the eight trims floating for the stated standby of 10 us. In one run both trims of each averager start at one level, in the other they start apart. The runs gave the changes in the next table (`signoff sim signoff/rxdll.toml model --corner CORNER`).

| Corner | Both trims from 0.2, 0.4, 0.6, 0.8 vdd | Trims from 0.2 and 0.8 vdd | Trims from 0.4 and 0.6 vdd |
|---|---|---|---|
| tt_0p70v_25c | +3.0, -1.6, -6.2, -12.3 mV | 0.141 to 0.258 V, 0.561 to 0.440 V | 0.280 to 0.301 V, 0.421 to 0.394 V |
| ss_0p665v_125c | +394, +319, +222, +98 mV | meet within about 2 us, 0.607 V at 10 us | meet within about 1 us, 0.606 V at 10 us |
| ff_0p735v_m40c | -0.5, -0.7, -1.3, -2.8 mV | no pull (under 2 mV) | no pull (under 2 mV) |

The relock case holds the eight trims at 0.8, 0.4 and 0 of their range with both signs, cancelling stage offsets, enters standby, and counts reference cycles from the wake until the loop is locked and every interval is within 3 ps. With the droop and the pull fitted from these runs, the model gave relock_cycles of 1407 at ss (locked after 109 to 226 cycles, intervals within 3 ps after 1099 to 1407), 135 at tt and 86 at ff. The worst interval at lock after the standby was 24.8 ps at ss, 14.2 ps at tt and 0.4 ps at ff.

## 2 Cause

Outside phi2 a trim node sees only off or floating devices of its averager and the gates of its stage. The sink devices of both transconductors return to one foot, whose switch is off while phi2 is low, and their gates float, so they conduct and tie the two trims of an averager together through that floating foot. At 125 C the off current of the pmos tails also lifts every trim towards about 0.6 V. The pull takes apart the opposite rising-edge and falling-edge trims with which a stage cancels its own duty-type offset, and the lost difference adds along the line to a duty-like error between the rising and falling families. The equaliser at ss moves a trim 0.026 of the interval error an update (one update every 8 cycles), so it needs over a thousand cycles to bring 25 ps under 3 ps.

Three variants of the standby deck were run at ss. With the line stopped with ref_p high instead of low, every trim moved by the same amount to within 0.1 mV, so the stopped line's state plays no part. With the mean bus pulled to vdd (the reference devices of the transconductors off), the trims still rose by 74 to 405 mV and the two trims of each averager still met. With the sinks' foot held at vss, the two trims of an averager no longer met, but every trim fell (0.53 V to 0.23 V and 0.13 V to 0.01 V in 2 us), which confirms that the sink devices conduct in standby. In the model with the fitted pull, a standby of 0.2 us at ss still left 12 to 13 ps at lock and needed 703 to 747 cycles.

## 3 Fix

Not fixed, because the averager belongs to the equaliser's rework. The sink devices must be held off outside phi2 (their gates clamped to the foot) or the trim capacitors isolated from the transconductors by a switch, with the remaining leakage measured at 125 C, and the equaliser's gain at ss must rise, which the rework aims at with a settling within 60 cycles at every corner. Attempt 1 of 3.
