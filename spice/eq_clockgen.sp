* ------------------------------------------------------------
* eq_clockgen.sp  Non-overlapping equaliser phases from clk_div
* ------------------------------------------------------------
.subckt eq_clockgen clk_div wclk en phi1 phi2 phi3 vdd vss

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
Nw1_pa    w1    t       vdd vdd pmos_lvt nfin=1 l=20n
Nw1_pb    w1    ub      vdd vdd pmos_lvt nfin=1 l=20n
Nw2_p     w2    wclk    w1  vdd pmos_lvt nfin=1 l=20n
Nw1_na    w2    t       w3  vss nmos_lvt nfin=1 l=20n
Nw1_nb    w3    ub      vss vss nmos_lvt nfin=1 l=20n
Nw4_p     w4    wclk    vdd vdd pmos_lvt nfin=1 l=20n
Nw4_n     w4    w2      w5  vss nmos_lvt nfin=1 l=20n
Nw5_n     w5    wclk    vss vss nmos_lvt nfin=1 l=20n
Nwb_p     winb  w4      vdd vdd pmos_lvt nfin=1 l=20n
Nwb_n     winb  wclk    w6  vss nmos_lvt nfin=1 l=20n
Nw6_n     w6    w4      vss vss nmos_lvt nfin=1 l=20n
Nphi1_p   phi1  winb    vdd vdd pmos_lvt nfin=4 l=20n
Nphi1_n   phi1  winb    vss vss nmos_lvt nfin=4 l=20n

* ---------------- phi2, compare and update ----------------
Nphi2_pa  p2    t       vdd vdd pmos_lvt nfin=4 l=20n
Nphi2_pb  phi2  ub      p2  vdd pmos_lvt nfin=4 l=20n
Nphi2_na  phi2  t       vss vss nmos_lvt nfin=2 l=20n
Nphi2_nb  phi2  ub      vss vss nmos_lvt nfin=2 l=20n

* ---------------- phi3, reset ----------------
* u trails ub through a long-channel inverter, and the pull-up is weak,
* so phi3 rises well after phi2 has fallen and the update has stopped.
Nphi3_pa  p3    t       vdd vdd pmos_lvt nfin=1 l=20n
Nphi3_pb  phi3  u       p3  vdd pmos_lvt nfin=1 l=20n
Nphi3_na  phi3  t       vss vss nmos_lvt nfin=2 l=20n
Nphi3_nb  phi3  u       vss vss nmos_lvt nfin=2 l=20n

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
Cw_w2     w2    vss {0.15f*wire_scale}
Cw_w3     w3    vss {0.15f*wire_scale}
Cw_w4     w4    vss {0.15f*wire_scale}
Cw_w5     w5    vss {0.15f*wire_scale}
Cw_w6     w6    vss {0.15f*wire_scale}
Cw_winb   winb  vss {0.15f*wire_scale}
Cw_p2     p2    vss {0.15f*wire_scale}
Cw_p3     p3    vss {0.15f*wire_scale}
.ends eq_clockgen
