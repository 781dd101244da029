* ------------------------------------------------------------
* averager.sp  Zero-sum trim update against the shared mean
* ------------------------------------------------------------
.subckt averager q_r q_f mean phi2 eq_en preset ieq trim_r trim_f vdd vss

* ---------------- tail bias, on during phi2 ----------------
* The bias diode only carries current while phi2 is high. Between updates
* pb rises to within a threshold of vdd and both tails go off.
Nbias     pg      ieq    vss    vss nmos_lvt nfin=2 l=40n  $ ieq copy, 5 uA
Nbias_g   pb      phi2   pg     vss nmos_lvt nfin=2 l=20n
Nbias_d   pb      pb     vdd    vdd pmos_lvt nfin=2 l=40n
* pb is pulled to vdd as phi2 falls, so the tails are off before phi3
* empties the interval capacitors.
Nbias_off pb      phi2   vdd    vdd pmos_lvt nfin=1 l=20n

* ---------------- mid-range reference ----------------
Rtop      vdd     half   {100k*res_spread}
Rbot      half    vss    {100k*res_spread}
Chalf     half    vss    {20f*cap_spread}

* ---------------- preset ----------------
Npre_r    trim_r  preset half   vss nmos_lvt nfin=2 l=40n
Npre_f    trim_f  preset half   vss nmos_lvt nfin=2 l=40n

* ---------------- trim capacitors ----------------
Ctrim_r   trim_r  vss    {100f*cap_spread}
Ctrim_f   trim_f  vss    {100f*cap_spread}

* ---------------- output switches ----------------
* The transconductors reach the trims only while phi2 is high. Outside it a
* trim sees the switches off with their far side near mid-range, so at 125 C
* neither the tails' off current nor the sinks' floating foot reaches it.
* Over a 10 us standby at ss a trim moved by under 1 mV near mid-range and by
* 8 to 14 mV at the range ends, where the open transconductors had moved it
* by up to 0.47 V and pulled the two trims together (model bench's standby
* deck). Both devices of a gate, because a trim spans 0.1 to 0.6 V.
Ninv_p    phi2b   phi2   vdd    vdd pmos_lvt nfin=1 l=20n  $ minimum, drives only the two switch pmos
Ninv_n    phi2b   phi2   vss    vss nmos_lvt nfin=1 l=20n
Nsw_rn    trim_r  phi2   out_r  vss nmos_lvt nfin=2 l=20n  $ 3 or 4 fins gave the same update within 4 % at ss
Nsw_rp    trim_r  phi2b  out_r  vdd pmos_lvt nfin=2 l=20n  $ as the nmos, so their gate charges cancel in part
Nsw_fn    trim_f  phi2   out_f  vss nmos_lvt nfin=2 l=20n
Nsw_fp    trim_f  phi2b  out_f  vdd pmos_lvt nfin=2 l=20n
* With the equaliser off the outputs are held at mid-range, so that the
* switches see their far side at half whatever the open transconductors do.
* With it on they float between updates.
Ncl_r     out_r   eq_en  half   vdd pmos_lvt nfin=1 l=20n  $ minimum, carries only off currents
Ncl_f     out_f   eq_en  half   vdd pmos_lvt nfin=1 l=20n

* ---------------- rising-edge transconductor ----------------
* The mean side sources into the trim and the interval side sinks through
* the mirror, so a long interval (q_r above the mean) raises the trim.
* The mirrors return through a phi2 switch. They must stop with phi2,
* because a mirror left to discharge its own gate pulls every trim down
* by several millivolts in proportion to its level.
Ngate_m   foot_m  phi2   vss    vss nmos_lvt nfin=4 l=20n  $ both mirrors, 10 uA

Ntail_r   tail_r  pb     vdd    vdd pmos_lvt nfin=4 l=40n  $ 10 uA
Nin_r     a_r     q_r    tail_r vdd pmos_lvt nfin=4 l=80n
Nref_r    out_r   mean   tail_r vdd pmos_lvt nfin=4 l=80n  $ long, output resistance
Nld_r     a_r     a_r    foot_m vss nmos_lvt nfin=2 l=40n
Nsnk_r    out_r   a_r    foot_m vss nmos_lvt nfin=2 l=40n

* ---------------- falling-edge transconductor ----------------
Ntail_f   tail_f  pb     vdd    vdd pmos_lvt nfin=4 l=40n
Nin_f     a_f     q_f    tail_f vdd pmos_lvt nfin=4 l=80n
Nref_f    out_f   mean   tail_f vdd pmos_lvt nfin=4 l=80n  $ long, output resistance
Nld_f     a_f     a_f    foot_m vss nmos_lvt nfin=2 l=40n
Nsnk_f    out_f   a_f    foot_m vss nmos_lvt nfin=2 l=40n

* ---------------- common-mode pull ----------------
* Lifts the shared mean bus when this stage's trims sit above mid-range,
* which lowers all eight trims alike. The mean bus sits near 0.18 V, too
* low for a pair drain, so the mid-range side goes to vdd and a half-tail
* copy sinks from the bus instead.
Ntail_c   tail_c  ieq    foot_c vss nmos_lvt nfin=2 l=40n  $ 5 uA
Nsink_c   mean    ieq    foot_c vss nmos_lvt nfin=1 l=40n  $ half the tail, 2.5 uA
Ngate_c   foot_c  phi2   vss    vss nmos_lvt nfin=4 l=20n
* The pair is wide so that tail_c sits close to the bus, and the tail and
* the sink see similar drain voltages. A narrow pair moved the rest point
* by 10 to 20 mV.
Nsen_r    d_c     trim_r tail_c vss nmos_lvt nfin=3 l=40n
Nsen_f    d_c     trim_f tail_c vss nmos_lvt nfin=3 l=40n
Nmid      vdd     half   tail_c vss nmos_lvt nfin=6 l=40n
Nld_c     d_c     d_c    vdd    vdd pmos_lvt nfin=2 l=40n
Nsrc_c    mean    d_c    vdd    vdd pmos_lvt nfin=2 l=40n

* ---------------- wire load ----------------
Cw_half    half    vss {0.15f*wire_scale}
Cw_pg      pg      vss {0.15f*wire_scale}
Cw_pb      pb      vss {0.15f*wire_scale}
Cw_tail_r  tail_r  vss {0.15f*wire_scale}
Cw_a_r     a_r     vss {0.15f*wire_scale}
Cw_tail_f  tail_f  vss {0.15f*wire_scale}
Cw_a_f     a_f     vss {0.15f*wire_scale}
Cw_tail_c  tail_c  vss {0.15f*wire_scale}
Cw_foot_c  foot_c  vss {0.15f*wire_scale}
Cw_foot_m  foot_m  vss {0.15f*wire_scale}
Cw_d_c     d_c     vss {0.15f*wire_scale}
Cw_out_r   out_r   vss {0.15f*wire_scale}
Cw_out_f   out_f   vss {0.15f*wire_scale}
Cw_phi2b   phi2b   vss {0.15f*wire_scale}
.ends averager
