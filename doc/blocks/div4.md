# div4: divide-by-4

## 1 Design

The divider is a Johnson counter of two true single-phase flip-flops (TSPC) at minimum size, clocked directly by ck. The first flip-flop takes the inverted node z of the second, and an inverter between the first flip-flop's z and the second flip-flop's input closes the count, so the counter passes through all four states of two bits and starts from any state without a reset. The output is taken from the second flip-flop's z through two inverters (nfin 1 and nfin 3), which drive about 5 fF of logic clock load. Both output edges come from rising ck edges, so the duty cycle stays close to 50 %.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ck | in | ref_div from ckin_buf, 1.6 to 2.4 GHz, four nfin 1 gate pairs |
| clk_div | out | ck divided by 4, 400 to 600 MHz |
| vdd, vss | supply | 0.7 V |

## 3 Results

The clocks bench counts clk_div edges over eight ck periods with en_line low and expects four. It measures the period and duty from every clk_div edge in the run. The results of `signoff sim signoff/rxdll.toml clocks --corner CORNER` at 2 GHz are given in the next table.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| clkdiv_running_disabled | 1 | 1 | 1 |
| clkdiv_period_ps | 2000 | 2000 | 2000 |
| clkdiv_duty_pct | 49.54 | 49.23 | 49.69 |

The duty falls slightly below 50 % because the rising edge of z passes through one more stage of the flip-flop than the falling edge. The period and the duty are judged by rows of the project's own (clkdiv_period, 1995 to 2005 ps, and clkdiv_duty, 45 to 55 %), and the same figures came from the run with the bench's arithmetic in tested measurement functions.

## 4 Integration

The block contains 24 transistors. The flip-flops hold their state on dynamic nodes for half a period, so the count is only kept while ck runs at 1.6 GHz or more. It has no DC operating point in ngspice, so decks that contain it start with `uic`.
