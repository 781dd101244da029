* ------------------------------------------------------------
* dvvc.sp  Interval-to-charge converter for one stage
* ------------------------------------------------------------
* Two channels: r times the interval that ends at this stage's P(k) rising
* (start_r = P(k-1), stop_r = P(k)), f the one that ends at P(k+4) rising
* (start_f = P(k+3), stop_f = P(k+4)). Each interval is timed from the
* rising edge that opens it to the rising edge that closes it, through the
* same devices in all eight channels.
*
* Each channel's charge sits on Cq between plate a and plate b.
*   integrate (phi1): b held at vref, a takes the shared charging current
*     over the channel's window for two reference periods;
*   slot (one period a channel, after the transfer): a gives the shared slot current
*     for p4's high half, the same for every channel;
*   transfer (sx, sg): every a on the shared island xbus, every b on its own
*     integrator's virtual ground g, so each trim moves by its charge less
*     the mean of the eight, and the eight moves sum to zero;
*   after the transfer a floats and b returns to vref, so that plate a
*     carries the integrator's offset into the next transfer, where it
*     cancels (the residual is the plates' parasitic times the offset).
.subckt dvvc start_r stop_r start_f stop_f phi1 sx sg sgb sr sl_r sl_f
+ ieq ichg xbus slot vref g_r g_f vdd vss

* ---------------- charging current ----------------
* Every dvvc feeds the shared ichg bus and exactly one window is on at any
* time, so all eight intervals see the same summed source, 40 uA in all.
Nmir      pbias ieq     vss    vss nmos_lvt nfin=2 l=40n   $ ieq copy, 5 uA
Ndio      pbias pbias   vdd    vdd pmos_lvt nfin=2 l=40n
Nsrc      ichg  pbias   vdd    vdd pmos_lvt nfin=4 l=40n   $ twice the diode, 10 uA

* ---------------- r channel window ----------------
* pmos on the bus side, opened while P(k) is low; nmos below, opened by
* P(k-1) rising. Four instances each, since a threshold offset here moves
* the window edge by about 20 mV over the phase's slope.
Nstop_r1  mid_r  stop_r  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_r2  mid_r  stop_r  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_r3  mid_r  stop_r  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_r4  mid_r  stop_r  ichg   vdd pmos_lvt nfin=2 l=20n
Nstart_r1 m_r    start_r mid_r  vss nmos_lvt nfin=3 l=20n
Nstart_r2 m_r    start_r mid_r  vss nmos_lvt nfin=3 l=20n
Nstart_r3 m_r    start_r mid_r  vss nmos_lvt nfin=3 l=20n
Nstart_r4 m_r    start_r mid_r  vss nmos_lvt nfin=3 l=20n
* Common-gate pmos, gate at vss, six instances so that m sits near 0.3 V at
* 40 uA and the source above keeps its headroom. It holds m whatever plate a
* and the dump do, so both window edges cross fixed thresholds, the same whether
* a neighbour integrates or rests.
Ncg_r1    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n
Ncg_r2    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n
Ncg_r3    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n
Ncg_r4    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n
Ncg_r5    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n
Ncg_r6    head_r vss     m_r    vdd pmos_lvt nfin=3 l=20n

* Enable latch, open only while start_r is low, when this window carries no
* current, so a phi1 edge never splits a window.
Nlat_rn   en_r   start_f phi1   vss nmos_lvt nfin=1 l=20n
Nlat_rp   en_r   start_r phi1   vdd pmos_lvt nfin=1 l=20n
Nwin_r    head_r en_r    a_r    vss nmos_lvt nfin=2 l=20n  $ small, since head shares its charge with plate a when it opens
Nenb_rp   enb_r  en_r    vdd    vdd pmos_lvt nfin=1 l=20n
Nenb_rn   enb_r  en_r    vss    vss nmos_lvt nfin=1 l=20n
Ndump_r   head_r enb_r   vss    vss nmos_lvt nfin=2 l=20n  $ takes the whole current while the channel rests

* ---------------- f channel window ----------------
Nstop_f1  mid_f  stop_f  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_f2  mid_f  stop_f  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_f3  mid_f  stop_f  ichg   vdd pmos_lvt nfin=2 l=20n
Nstop_f4  mid_f  stop_f  ichg   vdd pmos_lvt nfin=2 l=20n
Nstart_f1 m_f    start_f mid_f  vss nmos_lvt nfin=3 l=20n
Nstart_f2 m_f    start_f mid_f  vss nmos_lvt nfin=3 l=20n
Nstart_f3 m_f    start_f mid_f  vss nmos_lvt nfin=3 l=20n
Nstart_f4 m_f    start_f mid_f  vss nmos_lvt nfin=3 l=20n
* Common-gate pmos, gate at vss, six instances so that m sits near 0.3 V at
* 40 uA and the source above keeps its headroom. It holds m whatever plate a
* and the dump do, so both window edges cross fixed thresholds, the same whether
* a neighbour integrates or rests.
Ncg_f1    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n
Ncg_f2    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n
Ncg_f3    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n
Ncg_f4    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n
Ncg_f5    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n
Ncg_f6    head_f vss     m_f    vdd pmos_lvt nfin=3 l=20n

Nlat_fn   en_f   start_r phi1   vss nmos_lvt nfin=1 l=20n
Nlat_fp   en_f   start_f phi1   vdd pmos_lvt nfin=1 l=20n
Nwin_f    head_f en_f    a_f    vss nmos_lvt nfin=2 l=20n
Nenb_fp   enb_f  en_f    vdd    vdd pmos_lvt nfin=1 l=20n
Nenb_fn   enb_f  en_f    vss    vss nmos_lvt nfin=1 l=20n
Ndump_f   head_f enb_f   vss    vss nmos_lvt nfin=2 l=20n  $ takes the whole current while the channel rests

* ---------------- interval capacitors and their switches ----------------
* 200 fF keeps plate a within about 65 mV over four periods at 1.6 GHz in
* the gear, between the slot current's floor and the common-gate device's
* ceiling.
Cq_r      a_r    b_r     {200f*cap_spread}
Cq_f      a_f    b_f     {200f*cap_spread}
Nsx_r     a_r    sx      xbus   vss nmos_lvt nfin=6 l=20n  $ onto the island
Nsx_f     a_f    sx      xbus   vss nmos_lvt nfin=6 l=20n
Nsg_r     b_r    sg      g_r    vss nmos_lvt nfin=8 l=20n  $ onto the integrator; with g at 0.15 V it settles 200 fF in a few 100 ps
Nsgd_r    g_r    sgb     g_r    vss nmos_lvt nfin=4 l=20n  $ half-size dummy, takes back the switch's charge on g
Nsr_r     b_r    sr      vref   vss nmos_lvt nfin=8 l=20n  $ holds b at 0.15 V and carries the charging current
Nsg_f     b_f    sg      g_f    vss nmos_lvt nfin=8 l=20n  $ onto the integrator; with g at 0.15 V it settles 200 fF in a few 100 ps
Nsgd_f    g_f    sgb     g_f    vss nmos_lvt nfin=4 l=20n  $ half-size dummy, takes back the switch's charge on g
Nsr_f     b_f    sr      vref   vss nmos_lvt nfin=8 l=20n  $ holds b at 0.15 V and carries the charging current

* ---------------- slot ----------------
* p4's high half of one period of the shared slot current a channel,
* through its own select.
Nsl_r     a_r    sl_r    slot   vss nmos_lvt nfin=8 l=20n
Nsl_f     a_f    sl_f    slot   vss nmos_lvt nfin=8 l=20n

* ---------------- wire load ----------------
Cw_pbias  pbias  vss {0.15f*wire_scale}
Cw_mid_r  mid_r  vss {0.15f*wire_scale}
Cw_head_r head_r vss {0.15f*wire_scale}
Cw_m_r    m_r    vss {0.15f*wire_scale}
Cw_en_r   en_r   vss {0.15f*wire_scale}
Cw_enb_r  enb_r  vss {0.15f*wire_scale}
Cw_a_r    a_r    vss {0.15f*wire_scale}
Cw_b_r    b_r    vss {0.15f*wire_scale}
Cw_mid_f  mid_f  vss {0.15f*wire_scale}
Cw_head_f head_f vss {0.15f*wire_scale}
Cw_m_f    m_f    vss {0.15f*wire_scale}
Cw_en_f   en_f   vss {0.15f*wire_scale}
Cw_enb_f  enb_f  vss {0.15f*wire_scale}
Cw_a_f    a_f    vss {0.15f*wire_scale}
Cw_b_f    b_f    vss {0.15f*wire_scale}
.ends dvvc
