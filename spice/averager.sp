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
.subckt averager g_r g_f sx preset ieq vref xbus trim_r trim_f vdd vss

* ---------------- r integrator ----------------
* Five-transistor transconductor, nmos pair at vref (vdd/2). The output
* swings from about 0.15 V to 0.6 V, the trim's range.
Ntail_r   tl_r   ieq    vss    vss nmos_lvt nfin=4 l=40n  $ 10 uA, g settles to a few percent in phi2 at 2.4 GHz
Nin_r1    trim_r g_r    tl_r   vss nmos_lvt nfin=2 l=40n  $ inverting side
Nin_r2    trim_r g_r    tl_r   vss nmos_lvt nfin=2 l=40n
Nref_r1   d_r    vref   tl_r   vss nmos_lvt nfin=2 l=40n
Nref_r2   d_r    vref   tl_r   vss nmos_lvt nfin=2 l=40n
Nld_r     d_r    d_r    vdd    vdd pmos_lvt nfin=4 l=40n
Nout_r    trim_r d_r    vdd    vdd pmos_lvt nfin=4 l=40n
Ct_r      trim_r g_r    {55f*cap_spread}               $ 1.45 mV a picosecond an update at 40 uA
Npre_r    trim_r preset g_r    vss nmos_lvt nfin=1 l=20n  $ preset: trim at g, near vdd/2

* ---------------- f integrator ----------------
Ntail_f   tl_f   ieq    vss    vss nmos_lvt nfin=4 l=40n
Nin_f1    trim_f g_f    tl_f   vss nmos_lvt nfin=2 l=40n
Nin_f2    trim_f g_f    tl_f   vss nmos_lvt nfin=2 l=40n
Nref_f1   d_f    vref   tl_f   vss nmos_lvt nfin=2 l=40n
Nref_f2   d_f    vref   tl_f   vss nmos_lvt nfin=2 l=40n
Nld_f     d_f    d_f    vdd    vdd pmos_lvt nfin=4 l=40n
Nout_f    trim_f d_f    vdd    vdd pmos_lvt nfin=4 l=40n
Ct_f      trim_f g_f    {55f*cap_spread}
Npre_f    trim_f preset g_f    vss nmos_lvt nfin=1 l=20n

* ---------------- common-mode pull ----------------
* No interval changes when every trim moves together, so the mean of the
* eight is returned to vdd/2 by a proportional pull. During sx this pair
* puts a current onto the island in proportion to the stage's mean trim
* above vref, which lowers all eight trims alike. Its tail runs only
* during sx, and its output stays on the island, so it adds no step when
* it starts.
Ntc       tc     ieq    tcs    vss nmos_lvt nfin=1 l=100n  $ about 1 uA, a pull of about 0.1 an update
Ntcs      tcs    sx     vss    vss nmos_lvt nfin=1 l=20n
Nsen_r    ds     trim_r tc     vss nmos_lvt nfin=1 l=40n
Nsen_f    ds     trim_f tc     vss nmos_lvt nfin=1 l=40n
Nmid_1    xbus   vref   tc     vss nmos_lvt nfin=1 l=40n
Nmid_2    xbus   vref   tc     vss nmos_lvt nfin=1 l=40n
Nld_c     ds     ds     vdd    vdd pmos_lvt nfin=1 l=40n
Nsrc_c    xbus   ds     vdd    vdd pmos_lvt nfin=1 l=40n
Noff_c    ds     sx     vdd    vdd pmos_lvt nfin=1 l=20n  $ holds the mirror off outside sx, so no subthreshold current reaches the island

* ---------------- wire load ----------------
Cw_tl_r   tl_r   vss {0.15f*wire_scale}
Cw_d_r    d_r    vss {0.15f*wire_scale}
Cw_g_r    g_r    vss {0.15f*wire_scale}
Cw_tl_f   tl_f   vss {0.15f*wire_scale}
Cw_d_f    d_f    vss {0.15f*wire_scale}
Cw_g_f    g_f    vss {0.15f*wire_scale}
Cw_tc     tc     vss {0.15f*wire_scale}
Cw_tcs    tcs    vss {0.15f*wire_scale}
Cw_ds     ds     vss {0.15f*wire_scale}
.ends averager
