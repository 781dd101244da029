# Closed loop: phase spacing without mismatch

## 1 What was seen

The loop run's worst mean adjacent spacing error (spacing_ps, no mismatch) must stay within 1.0 ps at every corner. With the phase loads padded to P4's and the equaliser released after the main loop's decay, `signoff sim signoff/rxdll.toml loop` (schematic) gave 3.71 ps at ss_0p665v_125c (104 cycles) and 1.71 ps at ff_0p735v_m40c (104 cycles).

## 2 Cause

Without mismatch the intervals differ only through systematic skew: the true and complementary rails of the line, the input duty of ckin_buf, and the phase buffers. The equaliser should remove all of it, but the present dvvc senses the wrong edges, the averager has little gain at ss and the clock generator's window halves at ss (review findings DR-10, DR-11 and DR-23), so most of the skew stays.

## 3 Fix

Not fixed in the main loop's blocks, because the cure is the equaliser's rework. With the keeper on ub (the full window at ss) and the averager's output switches, the loop runs at revision 77ab833 gave 2.153 ps at tt, 3.314 ps at ss and 1.835 ps at ff (95, 95 and 79 cycles). The equaliser's update at ss is now 2.4 times larger, but its loop gain there is 0.068 an update in eqcheck with ideal phases and 0.051 with the IP's (revision 8234fc7) and it sees only four updates in the measuring window, so the ss figure is still mostly the untrimmed skew. The row stays pending with its best figure until the reworked dvvc, averager and eq_clockgen are in the loop deck. The loop run releases the equaliser 16 to 32 cycles after the main loop and reads the last 32 cycles, which hold four equaliser updates. An equaliser that settles within 60 cycles needs no longer run.
