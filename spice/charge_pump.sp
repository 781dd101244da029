* ------------------------------------------------------------
* charge_pump.sp  Current-steering charge pump with matching servo
* ------------------------------------------------------------
.subckt charge_pump up dn en ibias vctrl vdd vss

* ---------------- steering drive ----------------
* Every drive device is written as single-fin instances (m = the old fin
* count), so that its offset moves the switch timing sqrt(m) times less.
* up_a = nand(up, en), low while up is active; up_b is its inverse
Np_ua    up_a   up     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Np_ub    up_a   en     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_ua    up_a   up     up_m   vss  nmos_lvt nfin=1 l=20n m=4
Nn_ub    up_m   en     vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_ui    up_b   up_a   vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_ui    up_b   up_a   vss    vss  nmos_lvt nfin=1 l=20n m=3
* Always-on pass gate of the other phase. At m=2 it leads the inverter by
* 1 to 2.7 ps, and at m=3 the larger lead spread the net charge by 0.12 fC.
Np_ut    up_c   vss    up_a   vdd  pmos_lvt nfin=1 l=20n m=2
Nn_ut    up_c   vdd    up_a   vss  nmos_lvt nfin=1 l=20n m=2

* The middle stage rises fast and falls slowly, so each PMOS switch turns on
* before its partner turns off. The last stage is the same on all four
* switch gates, so the up and dn pairs steer at the crossing of edges of the
* same shape.
Np_ue    up_e   up_c   vdd    vdd  pmos_lvt nfin=1 l=20n m=5
Nn_ue    up_e   up_c   vss    vss  nmos_lvt nfin=1 l=20n m=3
Np_uf    up_f   up_b   vdd    vdd  pmos_lvt nfin=1 l=20n m=5
Nn_uf    up_f   up_b   vss    vss  nmos_lvt nfin=1 l=20n m=3
Np_ug    up_g   up_e   vdd    vdd  pmos_lvt nfin=1 l=20n m=8
Nn_ug    up_g   up_e   vss    vss  nmos_lvt nfin=1 l=20n m=6
Np_ud    up_d   up_f   vdd    vdd  pmos_lvt nfin=1 l=20n m=8
Nn_ud    up_d   up_f   vss    vss  nmos_lvt nfin=1 l=20n m=6

* dn_a = nand(dn, en), same chain
Np_da    dn_a   dn     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Np_db    dn_a   en     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_da    dn_a   dn     dn_m   vss  nmos_lvt nfin=1 l=20n m=4
Nn_db    dn_m   en     vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_di    dn_b   dn_a   vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_di    dn_b   dn_a   vss    vss  nmos_lvt nfin=1 l=20n m=3
Np_dt    dn_c   vss    dn_a   vdd  pmos_lvt nfin=1 l=20n m=2
Nn_dt    dn_c   vdd    dn_a   vss  nmos_lvt nfin=1 l=20n m=2

* Here the middle stage falls fast and rises slowly. Its size sets the net
* switching charge: 3/3 gave up to +0.06 fC, and one pmos instance cut the
* dn pulse short and gave +0.3 fC.
Np_de    dn_e   dn_b   vdd    vdd  pmos_lvt nfin=1 l=20n m=2
Nn_de    dn_e   dn_b   vss    vss  nmos_lvt nfin=1 l=20n m=3
Np_df    dn_f   dn_c   vdd    vdd  pmos_lvt nfin=1 l=20n m=2
Nn_df    dn_f   dn_c   vss    vss  nmos_lvt nfin=1 l=20n m=3
Np_dg    dn_g   dn_e   vdd    vdd  pmos_lvt nfin=1 l=20n m=8
Nn_dg    dn_g   dn_e   vss    vss  nmos_lvt nfin=1 l=20n m=6
Np_dd    dn_gn  dn_f   vdd    vdd  pmos_lvt nfin=1 l=20n m=8
Nn_dd    dn_gn  dn_f   vss    vss  nmos_lvt nfin=1 l=20n m=6

* up_m and dn_m float while en is low, and the operating point at ss and
* -40 C found no solution without a path for the missing junction leakage.
* 1 Gohm, as in the detector, still failed at ff, 0.665 V and -40 C.
Rk_up_m  up_m   vss    {100meg*res_spread}
Rk_dn_m  dn_m   vss    {100meg*res_spread}

* ---------------- reference mirror ----------------
* icp sinks 20 uA from ibias, which is copied four times into the sink diode,
* so that vbn recovers quickly from the kick of the sinks' drains through
* their gate-drain capacitance. The ibias diode also biases the PMOS tails of
* the servo and the dump buffer.
Np_rf    ibias  ibias  vdd    vdd  pmos_lvt nfin=1 l=40n  m=8
Np_cy    vbn    ibias  vdd    vdd  pmos_lvt nfin=1 l=40n  m=32
* same single-fin l=160n instance as the sinks, so every copy is a count
Nn_rd    vbn    vbn    vss    vss  nmos_lvt nfin=1 l=160n m=64

* ---------------- sources and sinks, 200 uA ----------------
* The pump's up-down match is the ratio of these to the replica, so both are
* many single-fin instances at l=160n, half the old width over length.
* The higher overdrive lowers gm/I, so an instance's offset moves its current
* less. A quarter of the old width over length starved the sinks at ss, and
* l=320n stalled the operating point at ss. 295 and 164 instances, not 288
* and 160, hold the first design's pump current at ss, on which the slow
* corner's loop bandwidth depends.
Np_sr    src_p  vbp    vdd    vdd  pmos_lvt nfin=1 l=160n m=295
Nn_sk    snk_n  vbn    vss    vss  nmos_lvt nfin=1 l=160n m=164

* ---------------- steering switches ----------------
* The NMOS switches sit in series with the sinks and act as their cascodes.
Np_swu   vctrl  up_g   src_p  vdd  pmos_lvt nfin=1 l=20n m=48
Np_swud  dump   up_d   src_p  vdd  pmos_lvt nfin=1 l=20n m=48
Nn_swd   vctrl  dn_g   snk_n  vss  nmos_lvt nfin=1 l=20n m=16
Nn_swdd  dump   dn_gn  snk_n  vss  nmos_lvt nfin=1 l=20n m=16

* ---------------- replica, full size ----------------
* A full copy of the source, sink and switches, not a quarter, so its offset
* counts no more than the pump's own. It draws the pump current again.
Np_rsr   rep_p  vbp    vdd    vdd  pmos_lvt nfin=1 l=160n m=295
Np_rsw   rep    vss    rep_p  vdd  pmos_lvt nfin=1 l=20n  m=48
Nn_rsw   rep    vdd    rep_n  vss  nmos_lvt nfin=1 l=20n  m=16
Nn_rsk   rep_n  vbn    vss    vss  nmos_lvt nfin=1 l=160n m=164

* ---------------- servo amplifier ----------------
* Drives vbp until the replica node equals vctrl, so up and dn match there. An NMOS and
* a PMOS pair drive vbp in parallel, because vctrl spans 0.2 to 0.45 V and a single pair
* starves its tail at one end. Inputs and loads are four single-fin instances each, the
* old size, which halves each device's offset.
Nn_st    sv_t   vbn    vss    vss  nmos_lvt nfin=1 l=160n m=16
Nn_sa    sv_a   rep    sv_t   vss  nmos_lvt nfin=1 l=80n  m=4
Nn_sb    vbp    vctrl  sv_t   vss  nmos_lvt nfin=1 l=80n  m=4
Np_sla   sv_a   sv_a   vdd    vdd  pmos_lvt nfin=1 l=80n  m=4
Np_slb   vbp    sv_a   vdd    vdd  pmos_lvt nfin=1 l=80n  m=4

Np_st    sv_u   ibias  vdd    vdd  pmos_lvt nfin=1 l=40n  m=8
Np_sa    sv_c   rep    sv_u   vdd  pmos_lvt nfin=1 l=80n  m=4
Np_sb    vbp    vctrl  sv_u   vdd  pmos_lvt nfin=1 l=80n  m=4
Nn_slc   sv_c   sv_c   vss    vss  nmos_lvt nfin=1 l=80n  m=4
Nn_sld   vbp    sv_c   vss    vss  nmos_lvt nfin=1 l=80n  m=4

* The dominant pole is split between the rails so that a supply step from zero
* (uic start) leaves vbp near its working level instead of at vdd.
Csvd     vbp    vdd    {0.25p*cap_spread}
Csvs     vbp    vss    {0.25p*cap_spread}

* ---------------- dump buffer ----------------
* unity-gain follower of vctrl, complementary input for the same reason as the servo
Nn_bt    bf_t   vbn    vss    vss  nmos_lvt nfin=1 l=160n m=40
Nn_ba    bf_a   vctrl  bf_t   vss  nmos_lvt nfin=1 l=20n  m=16
Nn_bb    dump   dump   bf_t   vss  nmos_lvt nfin=1 l=20n  m=16
Np_bla   bf_a   bf_a   vdd    vdd  pmos_lvt nfin=1 l=20n  m=8
Np_blb   dump   bf_a   vdd    vdd  pmos_lvt nfin=1 l=20n  m=8

Np_bt    bf_u   ibias  vdd    vdd  pmos_lvt nfin=1 l=40n  m=20
Np_ba    bf_c   vctrl  bf_u   vdd  pmos_lvt nfin=1 l=20n  m=16
Np_bb    dump   dump   bf_u   vdd  pmos_lvt nfin=1 l=20n  m=16
Nn_bla   bf_c   bf_c   vss    vss  nmos_lvt nfin=1 l=20n  m=8
Nn_blb   dump   bf_c   vss    vss  nmos_lvt nfin=1 l=20n  m=8

* split for the same start-up reason as the servo capacitor
Cdumpd   dump   vdd    {0.5p*cap_spread}
Cdumps   dump   vss    {0.5p*cap_spread}

* ---------------- wire loads ----------------
Cw_up_a  up_a   vss {0.15f*wire_scale}
Cw_up_m  up_m   vss {0.15f*wire_scale}
Cw_up_b  up_b   vss {0.15f*wire_scale}
Cw_up_c  up_c   vss {0.15f*wire_scale}
Cw_up_g  up_g   vss {0.15f*wire_scale}
Cw_up_d  up_d   vss {0.15f*wire_scale}
Cw_up_e  up_e   vss {0.15f*wire_scale}
Cw_up_f  up_f   vss {0.15f*wire_scale}
Cw_dn_a  dn_a   vss {0.15f*wire_scale}
Cw_dn_m  dn_m   vss {0.15f*wire_scale}
Cw_dn_b  dn_b   vss {0.15f*wire_scale}
Cw_dn_c  dn_c   vss {0.15f*wire_scale}
Cw_dn_g  dn_g   vss {0.15f*wire_scale}
Cw_dn_gn dn_gn  vss {0.15f*wire_scale}
Cw_dn_e  dn_e   vss {0.15f*wire_scale}
Cw_dn_f  dn_f   vss {0.15f*wire_scale}
Cw_vbn   vbn    vss {0.15f*wire_scale}
Cw_vbp   vbp    vss {0.15f*wire_scale}
Cw_src_p src_p  vss {0.15f*wire_scale}
Cw_snk_n snk_n  vss {0.15f*wire_scale}
Cw_dump  dump   vss {0.15f*wire_scale}
Cw_rep_p rep_p  vss {0.15f*wire_scale}
Cw_rep   rep    vss {0.15f*wire_scale}
Cw_rep_n rep_n  vss {0.15f*wire_scale}
Cw_sv_t  sv_t   vss {0.15f*wire_scale}
Cw_sv_a  sv_a   vss {0.15f*wire_scale}
Cw_bf_t  bf_t   vss {0.15f*wire_scale}
Cw_bf_a  bf_a   vss {0.15f*wire_scale}
Cw_sv_u  sv_u   vss {0.15f*wire_scale}
Cw_sv_c  sv_c   vss {0.15f*wire_scale}
Cw_bf_u  bf_u   vss {0.15f*wire_scale}
Cw_bf_c  bf_c   vss {0.15f*wire_scale}
.ends charge_pump
