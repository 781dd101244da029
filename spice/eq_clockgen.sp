* ------------------------------------------------------------
* eq_clockgen.sp  Equaliser phases from clk_div, retimed on p0
* ------------------------------------------------------------
* A frame is sixteen reference periods. In the eight with h2 low phi1
* integrates for two periods (four in the calibration gear) and sx, sg and
* sr make the transfer; in the
* eight with h2 high, right after the transfer, each channel has its slot, p4's high half of one
* period each, chosen by a four-bit Johnson counter clocked by p2. The
* eight slots fill the eight periods whatever state the counter starts in.

* ---------------- true single-phase flip-flop ----------------
* The divider's flip-flop: z is the complement of d after ck rises, q is d.
.subckt eq_tspc ck d z q vdd vss
Nxd   xp  d   vdd vdd pmos_lvt nfin=1 l=20n
Nxc   x   ck  xp  vdd pmos_lvt nfin=1 l=20n
Nxn   x   d   vss vss nmos_lvt nfin=1 l=20n
Nyc   y   ck  vdd vdd pmos_lvt nfin=1 l=20n
Nyx   y   x   yn  vss nmos_lvt nfin=1 l=20n
Nyn   yn  ck  vss vss nmos_lvt nfin=1 l=20n
Nzy   z   y   vdd vdd pmos_lvt nfin=1 l=20n
Nzn   z   y   zn  vss nmos_lvt nfin=1 l=20n
Nzc   zn  ck  vss vss nmos_lvt nfin=1 l=20n
Nqp   q   z   vdd vdd pmos_lvt nfin=1 l=20n
Nqn   q   z   vss vss nmos_lvt nfin=1 l=20n
Cw_xp xp  vss {0.15f*wire_scale}
Cw_x  x   vss {0.15f*wire_scale}
Cw_y  y   vss {0.15f*wire_scale}
Cw_yn yn  vss {0.15f*wire_scale}
Cw_z  z   vss {0.15f*wire_scale}
Cw_zn zn  vss {0.15f*wire_scale}
.ends eq_tspc

.subckt eq_and a b c y vdd vss
Npa   x   a   vdd vdd pmos_lvt nfin=1 l=20n
Npb   x   b   vdd vdd pmos_lvt nfin=1 l=20n
Npc   x   c   vdd vdd pmos_lvt nfin=1 l=20n
Nna   x   a   xn  vss nmos_lvt nfin=1 l=20n
Nnb   xn  b   xm  vss nmos_lvt nfin=1 l=20n
Nnc   xm  c   vss vss nmos_lvt nfin=1 l=20n
Nyp   y   x   vdd vdd pmos_lvt nfin=2 l=20n
Nyn   y   x   vss vss nmos_lvt nfin=2 l=20n
Cw_x  x   vss {0.15f*wire_scale}
Cw_xn xn  vss {0.15f*wire_scale}
Cw_xm xm  vss {0.15f*wire_scale}
.ends eq_and

.subckt eq_clockgen clk_div wclk jclk en gear phi1 sx sg sgb sr h2r sl_r1 sl_r2 sl_r3 sl_r4 sl_f1 sl_f2 sl_f3 sl_f4 vdd vss

* ---------------- state t, toggles on clk_div rising ----------------
* The flop holds tb and loads tb & en inverted, so t toggles while en is
* high and parks at 0 when en is low.
Nt1_pa    t1    tb      vdd vdd pmos_lvt nfin=1 l=20n
Nt1_pb    t1    en      vdd vdd pmos_lvt nfin=1 l=20n
Nt2_p     t2    clk_div t1  vdd pmos_lvt nfin=1 l=20n
Nt1_na    t2    tb      t3  vss nmos_lvt nfin=1 l=20n
Nt1_nb    t3    en      vss vss nmos_lvt nfin=1 l=20n
Nt4_p     t4    clk_div vdd vdd pmos_lvt nfin=1 l=20n
Nt4_n     t4    t2      t5  vss nmos_lvt nfin=1 l=20n
Nt5_n     t5    clk_div vss vss nmos_lvt nfin=1 l=20n
Ntb_p     tb    t4      vdd vdd pmos_lvt nfin=1 l=20n
Ntb_n     tb    clk_div t6  vss nmos_lvt nfin=1 l=20n
Nt6_n     t6    t4      vss vss nmos_lvt nfin=1 l=20n
Nt_p      t     tb      vdd vdd pmos_lvt nfin=1 l=20n
Nt_n      t     tb      vss vss nmos_lvt nfin=1 l=20n

* ---------------- state u, follows t while clk_div is low ----------------
* A single-phase latch. It is opaque while clk_div is high, when t moves,
* so ub holds the complement of t from the falling edge on.
Nu1_p     u1    clk_div vdd vdd pmos_lvt nfin=1 l=20n
Nu2_p     u2    tb      u1  vdd pmos_lvt nfin=1 l=20n
Nu2_n     u2    tb      vss vss nmos_lvt nfin=1 l=20n
Nu3_p     u3    clk_div vdd vdd pmos_lvt nfin=1 l=20n
Nub_p     ub    u2      u3  vdd pmos_lvt nfin=1 l=20n
Nub_n     ub    u2      vss vss nmos_lvt nfin=1 l=20n
* Keeper: ub is left floating high through the clk_div high half, and at
* 125 C the off pull-down (gate u2 near 0.2 V) emptied it within 0.4 ns and
* cut the window to one period. Long and weak, so Nub_n still overrides it.
Nub_k     ub    u       vdd vdd pmos_lvt nfin=1 l=60n
Nu_p      u     ub      vdd vdd pmos_lvt nfin=1 l=60n
Nu_n      u     ub      vss vss nmos_lvt nfin=1 l=60n

* ---------------- phi1, integrate ----------------
* The raw window (t high, u low) is one clk_div high half. It is retimed
* on wclk so that it spans whole reference periods and its edges fall
* between the dvvc enable latches.
* In the calibration gear the raw window is u low alone, four periods that
* end with the two of the tracking window. It is open only in the half of
* the frame with h2 low, and it is gated before the retiming, so that phi1
* never spills into the slots.
Nw1_pa    w1g   t       vdd vdd pmos_lvt nfin=1 l=20n
Nw1_pg    w1    gear    w1g vdd pmos_lvt nfin=1 l=20n
Nw1_pb    w1    ub      vdd vdd pmos_lvt nfin=1 l=20n
Nw1_ph    w1    h2b     vdd vdd pmos_lvt nfin=1 l=20n
Nw2_p     w2    wclk    w1  vdd pmos_lvt nfin=1 l=20n
Nw1_na    w2    t       w3  vss nmos_lvt nfin=1 l=20n
Nw1_ng    w2    gear    w3  vss nmos_lvt nfin=1 l=20n
Nw1_nb    w3    ub      w3h vss nmos_lvt nfin=1 l=20n
Nw1_nh    w3h   h2b     vss vss nmos_lvt nfin=1 l=20n
Nw4_p     w4    wclk    vdd vdd pmos_lvt nfin=1 l=20n
Nw4_n     w4    w2      w5  vss nmos_lvt nfin=1 l=20n
Nw5_n     w5    wclk    vss vss nmos_lvt nfin=1 l=20n
Nwb_p     winb  w4      vdd vdd pmos_lvt nfin=1 l=20n
Nwb_n     winb  wclk    w6  vss nmos_lvt nfin=1 l=20n
Nw6_n     w6    w4      vss vss nmos_lvt nfin=1 l=20n
Nphi1_p   phi1  winb    vdd vdd pmos_lvt nfin=4 l=20n
Nphi1_n   phi1  winb    vss vss nmos_lvt nfin=4 l=20n

* ---------------- transfer: sx, then sg, then sr ----------------
* sx (phi2) puts plates a on the island. sg, phi2 two inverters later,
* puts plates b on the integrators after sr has let them go, and falls
* after sx, so plate a floats before b returns. sr holds b at vref outside
* both, and returns after sg has fallen.
Nphi2_pa  p2a   h2      vdd vdd pmos_lvt nfin=4 l=20n
Nphi2_pb  p2    t       p2a vdd pmos_lvt nfin=4 l=20n
Nphi2_pc  sx    ub      p2  vdd pmos_lvt nfin=4 l=20n
Nphi2_na  sx    t       vss vss nmos_lvt nfin=2 l=20n
Nphi2_nb  sx    ub      vss vss nmos_lvt nfin=2 l=20n
Nphi2_nc  sx    h2      vss vss nmos_lvt nfin=2 l=20n
Nd1a_p    d1a   sx      vdd vdd pmos_lvt nfin=1 l=40n   $ long, about 10 ps a stage
Nd1a_n    d1a   sx      vss vss nmos_lvt nfin=1 l=40n
Nsg_p     sg    d1a     vdd vdd pmos_lvt nfin=3 l=20n   $ drives eight switch gates
Nsg_n     sg    d1a     vss vss nmos_lvt nfin=3 l=20n
Nd2a_p    d2a   sg      vdd vdd pmos_lvt nfin=1 l=40n
Nd2a_n    d2a   sg      vss vss nmos_lvt nfin=1 l=40n
Nd2_p     d2    d2a     vdd vdd pmos_lvt nfin=1 l=40n
Nd2_n     d2    d2a     vss vss nmos_lvt nfin=1 l=40n
Nsr_pa    srp   sx      vdd vdd pmos_lvt nfin=4 l=20n   $ NOR of sx and d2
Nsr_pb    sr    d2      srp vdd pmos_lvt nfin=4 l=20n
Nsr_na    sr    sx      vss vss nmos_lvt nfin=2 l=20n
Nsr_nb    sr    d2      vss vss nmos_lvt nfin=2 l=20n
Nsgb_p    sgb   sg      vdd vdd pmos_lvt nfin=2 l=20n
Nsgb_n    sgb   sg      vss vss nmos_lvt nfin=2 l=20n

* ---------------- frame half ----------------
* h2 toggles as u falls, at the end of the transfer. The half with h2 high
* holds the slots, right after the transfer; the half with h2 low holds the
* integration (periods 0 and 1 of t's cycle, or 6 to 1 in the gear) and then
* the transfer (periods 4 and 5), so each transfer carries one slot and one
* integration of each channel, and the slots never overlap an integration.
* ub itself is dynamic, so a static inverter of u clocks the flip-flop.
Nus_p     us    u       vdd vdd pmos_lvt nfin=1 l=20n
Nus_n     us    u       vss vss nmos_lvt nfin=1 l=20n
xh2   us  h2b h2b h2  vdd vss eq_tspc
* h2 retimed on jclk (p2), so that the slots start and stop between the
* slot windows, which are p4's high halves.
xh2r  jclk h2  h2rb h2r vdd vss eq_tspc

* ---------------- slot counter ----------------
* Johnson counter of four flip-flops on jclk: eight states, one bit
* changing a period, each state read from two adjacent bits. p2 rises a
* quarter period before p4, so the states change outside the slot windows.
xj1   jclk z4  z1  q1  vdd vss eq_tspc
xj2   jclk q1  z2  q2  vdd vss eq_tspc
xj3   jclk q2  z3  q3  vdd vss eq_tspc
xj4   jclk q3  z4  q4  vdd vss eq_tspc
* Static complements, since z is dynamic and drifts while jclk is low.
Nn1_p     n1    q1      vdd vdd pmos_lvt nfin=1 l=20n
Nn1_n     n1    q1      vss vss nmos_lvt nfin=1 l=20n
Nn2_p     n2    q2      vdd vdd pmos_lvt nfin=1 l=20n
Nn2_n     n2    q2      vss vss nmos_lvt nfin=1 l=20n
Nn3_p     n3    q3      vdd vdd pmos_lvt nfin=1 l=20n
Nn3_n     n3    q3      vss vss nmos_lvt nfin=1 l=20n
Nn4_p     n4    q4      vdd vdd pmos_lvt nfin=1 l=20n
Nn4_n     n4    q4      vss vss nmos_lvt nfin=1 l=20n

* ---------------- slot selects ----------------
* One select a channel, each state read from two adjacent bits and h2r, so
* that every channel's slot passes one switch with its gate at vdd. A
* series stack left the slot current short of headroom, and the current
* then differed with each channel's gate drive. h2r is in every select
* because the shared slot node, left on a plate while the integration runs,
* moved charge from one channel to the next.
xsl_r1    n1 n4 h2r sl_r1 vdd vss eq_and
xsl_r2    q1 n2 h2r sl_r2 vdd vss eq_and
xsl_r3    q2 n3 h2r sl_r3 vdd vss eq_and
xsl_r4    q3 n4 h2r sl_r4 vdd vss eq_and
xsl_f1    q1 q4 h2r sl_f1 vdd vss eq_and
xsl_f2    n1 q2 h2r sl_f2 vdd vss eq_and
xsl_f3    n2 q3 h2r sl_f3 vdd vss eq_and
xsl_f4    n3 q4 h2r sl_f4 vdd vss eq_and

* ---------------- wire load ----------------
Cw_t1     t1    vss {0.15f*wire_scale}
Cw_t2     t2    vss {0.15f*wire_scale}
Cw_t3     t3    vss {0.15f*wire_scale}
Cw_t4     t4    vss {0.15f*wire_scale}
Cw_t5     t5    vss {0.15f*wire_scale}
Cw_t6     t6    vss {0.15f*wire_scale}
Cw_tb     tb    vss {0.15f*wire_scale}
Cw_t      t     vss {0.15f*wire_scale}
Cw_u1     u1    vss {0.15f*wire_scale}
Cw_u2     u2    vss {0.15f*wire_scale}
Cw_u3     u3    vss {0.15f*wire_scale}
Cw_ub     ub    vss {0.15f*wire_scale}
Cw_u      u     vss {0.15f*wire_scale}
Cw_w1     w1    vss {0.15f*wire_scale}
Cw_w1g    w1g   vss {0.15f*wire_scale}
Cw_us     us    vss {0.15f*wire_scale}
Cw_n1     n1    vss {0.15f*wire_scale}
Cw_n2     n2    vss {0.15f*wire_scale}
Cw_n3     n3    vss {0.15f*wire_scale}
Cw_n4     n4    vss {0.15f*wire_scale}
Cw_w2     w2    vss {0.15f*wire_scale}
Cw_w3     w3    vss {0.15f*wire_scale}
Cw_w4     w4    vss {0.15f*wire_scale}
Cw_w5     w5    vss {0.15f*wire_scale}
Cw_w6     w6    vss {0.15f*wire_scale}
Cw_winb   winb  vss {0.15f*wire_scale}
Cw_p2     p2    vss {0.15f*wire_scale}
Cw_w3h    w3h   vss {0.15f*wire_scale}
Cw_p2a    p2a   vss {0.15f*wire_scale}
Cw_d1a    d1a   vss {0.15f*wire_scale}
Cw_d2a    d2a   vss {0.15f*wire_scale}
Cw_d2     d2    vss {0.15f*wire_scale}
Cw_srp    srp   vss {0.15f*wire_scale}
.ends eq_clockgen
