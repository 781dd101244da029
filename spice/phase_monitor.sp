* ------------------------------------------------------------
* phase_monitor.sp  Early, lock-window and harmonic samplers
* ------------------------------------------------------------
.subckt phase_monitor ref p1 p2 p3 p4 early inwin harm vdd vss

* ---------------- delays ----------------

* sample clock for the 16 clocked devices of the samplers
* It must lead the centre tap of the p4 chain by the few picoseconds for
* which the flip-flops still follow d after the clock edge, so that early
* changes where p4 crosses ref. The second stage is drawn at l=26n to set
* that lead, because one fin more or less moves it by about 2 ps.
* The nfin 1 first stage loads ref exactly as the chain loads p4.
Nref_d1_up           ref_d1        ref          vdd           vdd  pmos_lvt  nfin=1   l=20n
Nref_d1_down         ref_d1        ref          vss           vss  nmos_lvt  nfin=1   l=20n
Nsample_ck_up        sample_ck     ref_d1       vdd           vdd  pmos_lvt  nfin=2   l=26n
Nsample_ck_down      sample_ck     ref_d1       vss           vss  nmos_lvt  nfin=2   l=26n

* p4 taps one nfin 1 inverter pair apart, the window's half width
Np4_d1_up            p4_d1         p4           vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d1_down          p4_d1         p4           vss           vss  nmos_lvt  nfin=1   l=20n
Np4_d2_up            p4_d2         p4_d1        vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d2_down          p4_d2         p4_d1        vss           vss  nmos_lvt  nfin=1   l=20n
Np4_d3_up            p4_d3         p4_d2        vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d3_down          p4_d3         p4_d2        vss           vss  nmos_lvt  nfin=1   l=20n
Np4_d4_up            p4_d4         p4_d3        vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d4_down          p4_d4         p4_d3        vss           vss  nmos_lvt  nfin=1   l=20n
Np4_d5_up            p4_d5         p4_d4        vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d5_down          p4_d5         p4_d4        vss           vss  nmos_lvt  nfin=1   l=20n
Np4_d6_up            p4_d6         p4_d5        vdd           vdd  pmos_lvt  nfin=1   l=20n
Np4_d6_down          p4_d6         p4_d5        vss           vss  nmos_lvt  nfin=1   l=20n

* ---------------- samplers ----------------

* true single-phase flip-flops at minimum size, z holding the inverted sample

* p4 late
Nlate_xd             late_xp       p4_d2        vdd           vdd  pmos_lvt  nfin=1   l=20n
Nlate_xc             late_x        sample_ck    late_xp       vdd  pmos_lvt  nfin=1   l=20n
Nlate_xn             late_x        p4_d2        vss           vss  nmos_lvt  nfin=1   l=20n
Nlate_yc             late_y        sample_ck    vdd           vdd  pmos_lvt  nfin=1   l=20n
Nlate_yx             late_y        late_x       late_yn       vss  nmos_lvt  nfin=1   l=20n
Nlate_yn             late_yn       sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n
Nlate_zy             late_z        late_y       vdd           vdd  pmos_lvt  nfin=1   l=20n
Nlate_zn             late_z        late_y       late_zn       vss  nmos_lvt  nfin=1   l=20n
Nlate_zc             late_zn       sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n

* p4 centre
Ncentre_xd           centre_xp     p4_d4        vdd           vdd  pmos_lvt  nfin=1   l=20n
Ncentre_xc           centre_x      sample_ck    centre_xp     vdd  pmos_lvt  nfin=1   l=20n
Ncentre_xn           centre_x      p4_d4        vss           vss  nmos_lvt  nfin=1   l=20n
Ncentre_yc           centre_y      sample_ck    vdd           vdd  pmos_lvt  nfin=1   l=20n
Ncentre_yx           centre_y      centre_x     centre_yn     vss  nmos_lvt  nfin=1   l=20n
Ncentre_yn           centre_yn     sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n
Ncentre_zy           centre_z      centre_y     vdd           vdd  pmos_lvt  nfin=1   l=20n
Ncentre_zn           centre_z      centre_y     centre_zn     vss  nmos_lvt  nfin=1   l=20n
Ncentre_zc           centre_zn     sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n

* p4 early
Nearly_xd            early_xp      p4_d6        vdd           vdd  pmos_lvt  nfin=1   l=20n
Nearly_xc            early_x       sample_ck    early_xp      vdd  pmos_lvt  nfin=1   l=20n
Nearly_xn            early_x       p4_d6        vss           vss  nmos_lvt  nfin=1   l=20n
Nearly_yc            early_y       sample_ck    vdd           vdd  pmos_lvt  nfin=1   l=20n
Nearly_yx            early_y       early_x      early_yn      vss  nmos_lvt  nfin=1   l=20n
Nearly_yn            early_yn      sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n
Nearly_zy            early_z       early_y      vdd           vdd  pmos_lvt  nfin=1   l=20n
Nearly_zn            early_z       early_y      early_zn      vss  nmos_lvt  nfin=1   l=20n
Nearly_zc            early_zn      sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n

* harmonic pattern, a nand of p1 to p3 in the first stage
Nharm_xd1            harm_xp       p1           vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_xd2            harm_xp       p2           vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_xd3            harm_xp       p3           vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_xc             harm_x        sample_ck    harm_xp       vdd  pmos_lvt  nfin=1   l=20n
Nharm_xn1            harm_x        p1           harm_xs1      vss  nmos_lvt  nfin=1   l=20n
Nharm_xn2            harm_xs1      p2           harm_xs2      vss  nmos_lvt  nfin=1   l=20n
Nharm_xn3            harm_xs2      p3           vss           vss  nmos_lvt  nfin=1   l=20n
Nharm_yc             harm_y        sample_ck    vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_yx             harm_y        harm_x       harm_yn       vss  nmos_lvt  nfin=1   l=20n
Nharm_yn             harm_yn       sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n
Nharm_zy             harm_z        harm_y       vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_zn             harm_z        harm_y       harm_zn       vss  nmos_lvt  nfin=1   l=20n
Nharm_zc             harm_zn       sample_ck    vss           vss  nmos_lvt  nfin=1   l=20n

* ---------------- outputs ----------------

* The flip-flops register the outputs on the rising edge of ref. inwin is a
* nor of two flip-flops on the same edge, so it can glitch for a few
* picoseconds in a cycle where both samples change.
Nearly_out_up        early         centre_z     vdd           vdd  pmos_lvt  nfin=2   l=20n
Nearly_out_down      early         centre_z     vss           vss  nmos_lvt  nfin=2   l=20n

Nearly_q_up          early_q       early_z      vdd           vdd  pmos_lvt  nfin=1   l=20n
Nearly_q_down        early_q       early_z      vss           vss  nmos_lvt  nfin=1   l=20n
Ninwin_pa            inwin_stack   late_z       vdd           vdd  pmos_lvt  nfin=4   l=20n
Ninwin_pb            inwin         early_q      inwin_stack   vdd  pmos_lvt  nfin=4   l=20n
Ninwin_na            inwin         late_z       vss           vss  nmos_lvt  nfin=2   l=20n
Ninwin_nb            inwin         early_q      vss           vss  nmos_lvt  nfin=2   l=20n

Nharm_b_up           harm_b        harm_z       vdd           vdd  pmos_lvt  nfin=1   l=20n
Nharm_b_down         harm_b        harm_z       vss           vss  nmos_lvt  nfin=1   l=20n
Nharm_out_up         harm          harm_b       vdd           vdd  pmos_lvt  nfin=2   l=20n
Nharm_out_down       harm          harm_b       vss           vss  nmos_lvt  nfin=2   l=20n

* ---------------- wire loads ----------------

Cw_ref_d1        ref_d1        vss  {0.15f*wire_scale}
Cw_sample_ck     sample_ck     vss  {0.15f*wire_scale}
Cw_p4_d1         p4_d1         vss  {0.15f*wire_scale}
Cw_p4_d2         p4_d2         vss  {0.15f*wire_scale}
Cw_p4_d3         p4_d3         vss  {0.15f*wire_scale}
Cw_p4_d4         p4_d4         vss  {0.15f*wire_scale}
Cw_p4_d5         p4_d5         vss  {0.15f*wire_scale}
Cw_p4_d6         p4_d6         vss  {0.15f*wire_scale}
Cw_late_xp       late_xp       vss  {0.15f*wire_scale}
Cw_late_x        late_x        vss  {0.15f*wire_scale}
Cw_late_y        late_y        vss  {0.15f*wire_scale}
Cw_late_yn       late_yn       vss  {0.15f*wire_scale}
Cw_late_z        late_z        vss  {0.15f*wire_scale}
Cw_late_zn       late_zn       vss  {0.15f*wire_scale}
Cw_centre_xp     centre_xp     vss  {0.15f*wire_scale}
Cw_centre_x      centre_x      vss  {0.15f*wire_scale}
Cw_centre_y      centre_y      vss  {0.15f*wire_scale}
Cw_centre_yn     centre_yn     vss  {0.15f*wire_scale}
Cw_centre_z      centre_z      vss  {0.15f*wire_scale}
Cw_centre_zn     centre_zn     vss  {0.15f*wire_scale}
Cw_early_xp      early_xp      vss  {0.15f*wire_scale}
Cw_early_x       early_x       vss  {0.15f*wire_scale}
Cw_early_y       early_y       vss  {0.15f*wire_scale}
Cw_early_yn      early_yn      vss  {0.15f*wire_scale}
Cw_early_z       early_z       vss  {0.15f*wire_scale}
Cw_early_zn      early_zn      vss  {0.15f*wire_scale}
Cw_early_q       early_q       vss  {0.15f*wire_scale}
Cw_harm_xp       harm_xp       vss  {0.15f*wire_scale}
Cw_harm_x        harm_x        vss  {0.15f*wire_scale}
Cw_harm_xs1      harm_xs1      vss  {0.15f*wire_scale}
Cw_harm_xs2      harm_xs2      vss  {0.15f*wire_scale}
Cw_harm_y        harm_y        vss  {0.15f*wire_scale}
Cw_harm_yn       harm_yn       vss  {0.15f*wire_scale}
Cw_harm_z        harm_z        vss  {0.15f*wire_scale}
Cw_harm_zn       harm_zn       vss  {0.15f*wire_scale}
Cw_inwin_stack   inwin_stack   vss  {0.15f*wire_scale}
Cw_harm_b        harm_b        vss  {0.15f*wire_scale}

.ends phase_monitor
