# Model: trims droop in standby and relock misses at the slow corner

## 1 What was seen

The model bench runs the standby deck (benches/standby.sp, schematic) at each corner. It holds the four stages, their phase buffers, the bias block and the whole equaliser as in the IP, with the line stopped, the clock generator parked and the eight trims floating for the stated standby of 10 us from eight levels between 0.2 and 0.8 vdd. The trims moved by the amounts in the next table.

| Corner | trim_r, lowest to highest start | trim_f, lowest to highest start |
|---|---|---|
| tt_0p70v_25c | +20.1, +13.2, +13.4, +9.9 mV | -15.7, -16.8, -25.2, -31.9 mV |
| ss_0p665v_125c | +407, +341, +258, +155 mV | +351, +285, +201, +98 mV |
| ff_0p735v_m40c | -0.5, -0.7, -1.0, -1.9 mV | -0.7, -0.8, -1.4, -2.9 mV |

The relock case holds the eight trims near mid-range and near both ends of their range (stage offsets that they cancel), enters standby, and counts reference cycles from the wake until the loop is locked and every interval is within 3 ps. With the droop fitted from the table, the model gave relock_cycles = 1383 at ss (locked after 109 to 226 cycles, intervals within 3 ps after 1099 to 1383), 134 at tt and 86 at ff (`signoff sim signoff/rxdll.toml model --corner CORNER`). The worst interval at lock after the standby was 24.9 ps at ss and 21 ps at tt.

## 2 Cause

Every trim node in standby sees only off devices of its averager and the gates of its stage. At 125 C the tails' off current (the pmos tails sit with their gates at vdd) reaches the trims through the transconductors, so every trim rises towards vdd, the low ones fastest. The rising-edge trims rise about 50 mV further than the falling-edge trims, because only the rising-edge path of each dvvc carries the charging current while the line is stopped with ref_p low. Because a trim's delay adds along the line, this difference becomes a duty-like error of about 25 ps between the rising and falling families. The equaliser at ss moves a trim 0.026 of the interval error an update (one update every 8 cycles), so it needs about a thousand cycles to bring that error under 3 ps.

In the model runs with the same droop, a standby of 1 us at ss relocked with the intervals equalised in 191 to 199 cycles and one of 2 us in 695 to 1003 cycles.

## 3 Fix

Not fixed, because the averager belongs to the equaliser's rework. Pulling the mean bus to vdd in standby (so that the reference devices of the transconductors are off) was tried in the standby deck at ss and did not help: the trims still rose by 74 to 405 mV, and the two trims of each averager converged, which shows that the current also reaches them through the floating sink mirrors. The trim capacitors need a switch that isolates them from the transconductors outside phi2, or the standby must be stated no longer than about 1 us at 125 C, and the equaliser's gain at ss must rise (the rework aims at a settling within 60 cycles at every corner). Attempt 1 of 3.
