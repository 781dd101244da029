# Model: trims droop in standby and relock misses at the slow corner

## 1 What was seen

The model bench runs the standby deck (benches/standby.sp, schematic) at each corner. It holds the four stages, their phase buffers, the bias block and the whole equaliser as in the IP, with the line stopped, the clock generator parked and the eight trims floating for the stated standby of 10 us. In one run both trims of each averager start at one level, in the other they start apart. With the averager of revision a0d70f5 the runs gave the changes in the next table (`signoff sim signoff/rxdll.toml model --corner CORNER`).

| Corner | Both trims from 0.2, 0.4, 0.6, 0.8 vdd | Trims from 0.2 and 0.8 vdd | Trims from 0.4 and 0.6 vdd |
|---|---|---|---|
| tt_0p70v_25c | +3.0, -1.6, -6.2, -12.3 mV | 0.141 to 0.258 V, 0.561 to 0.440 V | 0.280 to 0.301 V, 0.421 to 0.394 V |
| ss_0p665v_125c | +394, +319, +222, +98 mV | meet within about 2 us, 0.607 V at 10 us | meet within about 1 us, 0.606 V at 10 us |
| ff_0p735v_m40c | -0.5, -0.7, -1.3, -2.8 mV | no pull (under 2 mV) | no pull (under 2 mV) |

The relock case holds the eight trims at 0.8, 0.4 and 0 of their range with both signs, cancelling stage offsets, enters standby, and counts reference cycles from the wake until the loop is locked and every interval is within 3 ps. With that droop and pull the model gave relock_cycles of 1399 at ss (sign-off run of 8c57b3d), 135 at tt and 86 at ff. The worst interval at lock after the standby was 24.8 ps at ss.

## 2 Cause

Outside phi2 a trim node saw only off or floating devices of its averager and the gates of its stage. The sink devices of both transconductors return to one foot, whose switch is off while phi2 is low, and their gates float, so they conducted and tied the two trims of an averager together through that floating foot. At 125 C the off current of the pmos tails also lifted every trim towards about 0.6 V. The pull took apart the opposite rising-edge and falling-edge trims with which a stage cancels its own duty-type offset. The equaliser at ss then moved a trim by 0.026 of the interval error an update, so it needed over a thousand cycles to bring 25 ps under 3 ps.

Three variants of the standby deck were run at ss. With the line stopped with ref_p high, every trim moved alike to within 0.1 mV. With the mean bus pulled to vdd, the trims still rose by 74 to 405 mV and still met. With the sinks' foot held at vss, the trims no longer met but all fell, which confirmed that the sinks conduct in standby.

## 3 Fix

Attempt 2. Each transconductor now reaches its trim through a transmission gate that is on only while phi2 is high (spice/averager.sp), and while eq_en is low a pmos holds the transconductor's output at the averager's mid-range node, so both devices of the off gate see their far side near mid-range and sit well below threshold. Copies of the ss standby deck with the output switches and a first form of the hold (an nmos on inverted phi2), run before the change, moved the trims by 1 mV or less near mid-range and by 9 to 15 mV at the range ends. The ub keeper of eq_clockgen-crossing-hot-window.md landed in the same change and raised the equaliser's update at ss 2.4 times.

The model bench at revision 77ab833 then gave the figures in the next table.

| Corner | Both trims from one level, change over 10 us | Trims from 0.2 and 0.8 vdd | relock_cycles | Worst interval at lock |
|---|---|---|---:|---:|
| tt_0p70v_25c | +0.18, -0.05, -0.45, -1.45 mV | 0.141 to 0.141 V, 0.561 to 0.559 V | 86 | 0.43 ps |
| ss_0p665v_125c | +8.32, +0.19, -0.61, -14.21 mV | 0.133 to 0.142 V, 0.532 to 0.518 V | 86 | 0.54 ps |
| ff_0p735v_m40c | +0.09, -0.03, -0.67, -2.19 mV | 0.148 to 0.148 V, 0.589 to 0.587 V | 86 | 0.38 ps |

Row relock is met at every corner. The count is now set by acquisition and lock qualification, not by the equaliser.
