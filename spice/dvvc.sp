* ------------------------------------------------------------
* dvvc.sp  Interval-to-charge converter for one stage
* ------------------------------------------------------------
.subckt dvvc start_r stop_r start_f stop_f phi1 phi2 phi3 ieq ichg mean q_r q_f vdd vss

* ---------------- charging current ----------------
* Every dvvc feeds the shared ichg bus, and exactly one steering path is
* on at any time, so all eight intervals see the same summed source.
Nmir      pbias ieq     vss    vss nmos_lvt nfin=2 l=40n   $ ieq copy, 5 uA
Ndio      pbias pbias   vdd    vdd pmos_lvt nfin=2 l=40n
Nsrc      ichg  pbias   vdd    vdd pmos_lvt nfin=4 l=40n   $ twice the diode, 10 uA

Nphi2b_p  phi2b phi2    vdd    vdd pmos_lvt nfin=1 l=20n
Nphi2b_n  phi2b phi2    vss    vss nmos_lvt nfin=1 l=20n

* ---------------- rising-edge interval ----------------
* steering pair, four repeated instances each
Nstart_r1 mid_r  start_r ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_r2 mid_r  start_r ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_r3 mid_r  start_r ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_r4 mid_r  start_r ichg   vdd pmos_lvt nfin=1 l=20n
Nstop_r1  head_r stop_r  mid_r  vdd pmos_lvt nfin=1 l=20n
Nstop_r2  head_r stop_r  mid_r  vdd pmos_lvt nfin=1 l=20n
Nstop_r3  head_r stop_r  mid_r  vdd pmos_lvt nfin=1 l=20n
Nstop_r4  head_r stop_r  mid_r  vdd pmos_lvt nfin=1 l=20n

* Enable latch. It is open only while start_r is high, when this interval
* carries no current, so a window edge never splits a pulse.
Nlat_rn   en_r   start_r phi1   vss nmos_lvt nfin=1 l=20n
Nlat_rp   en_r   start_f phi1   vdd pmos_lvt nfin=1 l=20n

* integrate or dump
* The window switch is long to cut the leakage from the parked head,
* which would otherwise favour the intervals that close first.
Nwin_r    head_r en_r    q_r    vss nmos_lvt nfin=2 l=40n
Ndump_r   vss    en_r    head_r vdd pmos_lvt nfin=2 l=20n

* reset, hold and share
Nreset_r  q_r    phi3    vss    vss nmos_lvt nfin=2 l=20n
Ntrack_r  q_r    phi2b   copy_r vss nmos_lvt nfin=1 l=20n
Nshare_r  copy_r phi2    mean   vss nmos_lvt nfin=1 l=20n
Chold_r   q_r    vss     {12.5f*cap_spread}
Ccopy_r   copy_r vss     {12.5f*cap_spread}

* ---------------- falling-edge interval ----------------
Nstart_f1 mid_f  start_f ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_f2 mid_f  start_f ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_f3 mid_f  start_f ichg   vdd pmos_lvt nfin=1 l=20n
Nstart_f4 mid_f  start_f ichg   vdd pmos_lvt nfin=1 l=20n
Nstop_f1  head_f stop_f  mid_f  vdd pmos_lvt nfin=1 l=20n
Nstop_f2  head_f stop_f  mid_f  vdd pmos_lvt nfin=1 l=20n
Nstop_f3  head_f stop_f  mid_f  vdd pmos_lvt nfin=1 l=20n
Nstop_f4  head_f stop_f  mid_f  vdd pmos_lvt nfin=1 l=20n

Nlat_fn   en_f   start_f phi1   vss nmos_lvt nfin=1 l=20n
Nlat_fp   en_f   start_r phi1   vdd pmos_lvt nfin=1 l=20n

Nwin_f    head_f en_f    q_f    vss nmos_lvt nfin=2 l=40n
Ndump_f   vss    en_f    head_f vdd pmos_lvt nfin=2 l=20n

Nreset_f  q_f    phi3    vss    vss nmos_lvt nfin=2 l=20n
Ntrack_f  q_f    phi2b   copy_f vss nmos_lvt nfin=1 l=20n
Nshare_f  copy_f phi2    mean   vss nmos_lvt nfin=1 l=20n
Chold_f   q_f    vss     {12.5f*cap_spread}
Ccopy_f   copy_f vss     {12.5f*cap_spread}

* ---------------- wire load ----------------
Cw_pbias  pbias  vss {0.15f*wire_scale}
Cw_phi2b  phi2b  vss {0.15f*wire_scale}
Cw_mid_r  mid_r  vss {0.15f*wire_scale}
Cw_head_r head_r vss {0.15f*wire_scale}
Cw_copy_r copy_r vss {0.15f*wire_scale}
Cw_en_r   en_r   vss {0.15f*wire_scale}
Cw_mid_f  mid_f  vss {0.15f*wire_scale}
Cw_head_f head_f vss {0.15f*wire_scale}
Cw_copy_f copy_f vss {0.15f*wire_scale}
Cw_en_f   en_f   vss {0.15f*wire_scale}
.ends dvvc
