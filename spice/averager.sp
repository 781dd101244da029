* ------------------------------------------------------------
* averager.sp  Trim integrators of one stage and the common-mode pull
* ------------------------------------------------------------
* Each trim is the output of an integrator whose feedback capacitor Ct
* holds it. At each transfer the dvvc's plate b joins the virtual ground g
* and the interval charge less the mean of the eight moves onto Ct, so the
* trim moves by that charge over Ct: a charge-balance update, whose gain is
* the charging current's charge per picosecond over Ct, whatever the
* transconductor's gm. The transconductor sets only how fast g settles, and
* its offset is carried on plate a from one transfer to the next, where it
* cancels. Nothing else conducts onto Ct, so the trims do not pull on each
* other.
*
* g sits at vref, 0.15 V, so that the nmos switches onto it settle 200 fF
* within the transfer. The transconductor is therefore a pmos pair with a
* common-source second stage, which gives the trims their 0.1 to 0.6 V.
.subckt averager g_r g_f sx preset ieq vref vmid xbus trim_r trim_f vdd vss

* ---------------- bias ----------------
Nbn       pb     ieq    vss    vss nmos_lvt nfin=2 l=40n  $ ieq copy, 5 uA
Nbp       pb     pb     vdd    vdd pmos_lvt nfin=2 l=40n

* ---------------- r integrator ----------------
Ntail_r   tl_r   pb     vdd    vdd pmos_lvt nfin=16 l=40n  $ 40 uA, for the speed of the transfer against 200 fF
Nin_r1    d_r    g_r    tl_r   vdd pmos_lvt nfin=4 l=40n  $ g on the diode side, so g to trim inverts
Nin_r2    d_r    g_r    tl_r   vdd pmos_lvt nfin=4 l=40n
Nref_r1   o_r    vref   tl_r   vdd pmos_lvt nfin=4 l=40n
Nref_r2   o_r    vref   tl_r   vdd pmos_lvt nfin=4 l=40n
Nld_r1    d_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nld_r2    d_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nld_r3    d_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nld_r4    d_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nmr_r1    o_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nmr_r2    o_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nmr_r3    o_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Nmr_r4    o_r    d_r    vss    vss nmos_lvt nfin=1 l=40n
Ncs_r     trim_r o_r    vss    vss nmos_lvt nfin=4 l=40n  $ second stage, 20 uA
Cc_r      o_r    z_r    {40f*cap_spread}               $ Miller, with Rz against its right-half-plane zero
Rz_r      z_r    trim_r {4k*res_spread}
Nsrc_r    trim_r pb     vdd    vdd pmos_lvt nfin=8 l=40n  $ 20 uA load
Ct_r      trim_r g_r    {55f*cap_spread}               $ about 0.5 mV a picosecond a frame at 40 uA
Npre_r    trim_r preset vmid   vss nmos_lvt nfin=1 l=20n  $ preset: trim at vdd/2 with g at vref
Npg_r     g_r    preset vref   vss nmos_lvt nfin=1 l=20n

* ---------------- f integrator ----------------
Ntail_f   tl_f   pb     vdd    vdd pmos_lvt nfin=16 l=40n
Nin_f1    d_f    g_f    tl_f   vdd pmos_lvt nfin=4 l=40n
Nin_f2    d_f    g_f    tl_f   vdd pmos_lvt nfin=4 l=40n
Nref_f1   o_f    vref   tl_f   vdd pmos_lvt nfin=4 l=40n
Nref_f2   o_f    vref   tl_f   vdd pmos_lvt nfin=4 l=40n
Nld_f1    d_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nld_f2    d_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nld_f3    d_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nld_f4    d_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nmr_f1    o_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nmr_f2    o_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nmr_f3    o_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Nmr_f4    o_f    d_f    vss    vss nmos_lvt nfin=1 l=40n
Ncs_f     trim_f o_f    vss    vss nmos_lvt nfin=4 l=40n
Cc_f      o_f    z_f    {40f*cap_spread}
Rz_f      z_f    trim_f {4k*res_spread}
Nsrc_f    trim_f pb     vdd    vdd pmos_lvt nfin=8 l=40n
Ct_f      trim_f g_f    {55f*cap_spread}
Npre_f    trim_f preset vmid   vss nmos_lvt nfin=1 l=20n
Npg_f     g_f    preset vref   vss nmos_lvt nfin=1 l=20n

* ---------------- common-mode pull ----------------
* No interval changes when every trim moves together, so the mean of the
* eight is returned to vdd/2 by a proportional pull. During sx this pair
* puts a current onto the island in proportion to the stage's mean trim
* above vmid, which lowers all eight trims alike. Its tail runs only
* during sx, and its output stays on the island, so it adds no step when
* it starts.
Ntc       tc     ieq    tcs    vss nmos_lvt nfin=1 l=300n  $ about 0.4 uA, a pull of about 0.1 a frame
Ntcs      tcs    sx     vss    vss nmos_lvt nfin=1 l=20n
Nsen_r    ds     trim_r tc     vss nmos_lvt nfin=1 l=40n
Nsen_f    ds     trim_f tc     vss nmos_lvt nfin=1 l=40n
Nmid_1    xbus   vmid   tc     vss nmos_lvt nfin=1 l=40n
Nmid_2    xbus   vmid   tc     vss nmos_lvt nfin=1 l=40n
Nld_c     ds     ds     vdd    vdd pmos_lvt nfin=1 l=40n
Nsrc_c    xbus   ds     vdd    vdd pmos_lvt nfin=1 l=40n
Noff_c    ds     sx     vdd    vdd pmos_lvt nfin=1 l=20n  $ holds the mirror off outside sx, so no subthreshold current reaches the island

* ---------------- wire load ----------------
Cw_pb     pb     vss {0.15f*wire_scale}
Cw_tl_r   tl_r   vss {0.15f*wire_scale}
Cw_d_r    d_r    vss {0.15f*wire_scale}
Cw_o_r    o_r    vss {0.15f*wire_scale}
Cw_g_r    g_r    vss {0.15f*wire_scale}
Cw_tl_f   tl_f   vss {0.15f*wire_scale}
Cw_d_f    d_f    vss {0.15f*wire_scale}
Cw_o_f    o_f    vss {0.15f*wire_scale}
Cw_g_f    g_f    vss {0.15f*wire_scale}
Cw_z_r    z_r    vss {0.15f*wire_scale}
Cw_z_f    z_f    vss {0.15f*wire_scale}
Cw_tc     tc     vss {0.15f*wire_scale}
Cw_tcs    tcs    vss {0.15f*wire_scale}
Cw_ds     ds     vss {0.15f*wire_scale}
.ends averager
