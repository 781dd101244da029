* ------------------------------------------------------------
* vcdl_stage.sp  Current-starved differential delay stage
* ------------------------------------------------------------
.subckt vcdl_stage in_p in_n out_p out_n vctrl trim_r trim_f band0 band1 band2 vdd vss

* ================= out_p driver =================
Npi_p   up_p    in_n    out_p   vdd  pmos_lvt nfin=6 l=20n   $ strong, so the starvers set the edge
Nni_p   out_p   in_n    dn_p    vss  nmos_lvt nfin=6 l=20n

* pull-up starvers, four instances for matching, 2:1 from pbias_r
Nps_p1  up_p    pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_p2  up_p    pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_p3  up_p    pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_p4  up_p    pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n

* pull-down starvers, four instances for matching
Nns_p1  dn_p    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_p2  dn_p    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_p3  dn_p    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_p4  dn_p    vctrl   vss     vss  nmos_lvt nfin=2 l=40n

* The floor and trim devices carry about 60 % of the current at vmid. Their fixed
* share holds the stage gain near 4 /V over the window, where the starvers alone
* fall from about 25 to 12 /V.
Nnx_p   dn_p    vdd     vss     vss  nmos_lvt nfin=2 l=200n  $ floor, about 20 uA

* trim bank, four instances because an offset here acts as a trim error
Ntf_p1  dn_p    trim_f  vss     vss  nmos_lvt nfin=1 l=40n
Ntf_p2  dn_p    trim_f  vss     vss  nmos_lvt nfin=1 l=40n
Ntf_p3  dn_p    trim_f  vss     vss  nmos_lvt nfin=1 l=40n
Ntf_p4  dn_p    trim_f  vss     vss  nmos_lvt nfin=1 l=40n

* ================= out_n driver =================
Npi_n   up_n    in_p    out_n   vdd  pmos_lvt nfin=6 l=20n
Nni_n   out_n   in_p    dn_n    vss  nmos_lvt nfin=6 l=20n

Nps_n1  up_n    pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_n2  up_n    pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_n3  up_n    pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n
Nps_n4  up_n    pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n

Nns_n1  dn_n    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_n2  dn_n    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_n3  dn_n    vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nns_n4  dn_n    vctrl   vss     vss  nmos_lvt nfin=2 l=40n

Nnx_n   dn_n    vdd     vss     vss  nmos_lvt nfin=2 l=200n

Ntr_n1  dn_n    trim_r  vss     vss  nmos_lvt nfin=1 l=40n
Ntr_n2  dn_n    trim_r  vss     vss  nmos_lvt nfin=1 l=40n
Ntr_n3  dn_n    trim_r  vss     vss  nmos_lvt nfin=1 l=40n
Ntr_n4  dn_n    trim_r  vss     vss  nmos_lvt nfin=1 l=40n

* ================= pull-up bias replicas =================
* Each replica is half of a pull-down bank, so the 2:1 mirror matches the edges.
* trim_r reaches out_p rising through pbias_r, trim_f reaches out_n rising through pbias_f.
Nrd_r1  pbias_r pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n
Nrd_r2  pbias_r pbias_r vdd     vdd  pmos_lvt nfin=2 l=40n
Nrn_r1  pbias_r vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nrn_r2  pbias_r vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nrx_r   pbias_r vdd     vss     vss  nmos_lvt nfin=1 l=200n
Nrt_r1  pbias_r trim_r  vss     vss  nmos_lvt nfin=1 l=40n
Nrt_r2  pbias_r trim_r  vss     vss  nmos_lvt nfin=1 l=40n

Nrd_f1  pbias_f pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n
Nrd_f2  pbias_f pbias_f vdd     vdd  pmos_lvt nfin=2 l=40n
Nrn_f1  pbias_f vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nrn_f2  pbias_f vctrl   vss     vss  nmos_lvt nfin=2 l=40n
Nrx_f   pbias_f vdd     vss     vss  nmos_lvt nfin=1 l=200n
Nrt_f1  pbias_f trim_f  vss     vss  nmos_lvt nfin=1 l=40n
Nrt_f2  pbias_f trim_f  vss     vss  nmos_lvt nfin=1 l=40n

* ================= complementary keepers =================
Nkp_p   out_p   out_n   vdd     vdd  pmos_lvt nfin=1 l=100n  $ long, to stay below the starved current
Nkn_p   out_p   out_n   vss     vss  nmos_lvt nfin=1 l=100n
Nkp_n   out_n   out_p   vdd     vdd  pmos_lvt nfin=1 l=100n
Nkn_n   out_n   out_p   vss     vss  nmos_lvt nfin=1 l=100n

* ================= load bands =================
* band code 0 is the fastest, binary weights of 1.4 fF
C0_p    out_p   vss     {1.7f*cap_spread}
Cb0_p   out_p   b0_p    {1.4f*cap_spread}
Cb1_p   out_p   b1_p    {2.8f*cap_spread}
Cb2_p   out_p   b2_p    {5.6f*cap_spread}
Nb0_p   b0_p    band0   vss     vss  nmos_lvt nfin=2 l=20n   $ switch fins scale with the cap
Nb1_p   b1_p    band1   vss     vss  nmos_lvt nfin=4 l=20n
Nb2_p   b2_p    band2   vss     vss  nmos_lvt nfin=8 l=20n

C0_n    out_n   vss     {1.7f*cap_spread}
Cb0_n   out_n   b0_n    {1.4f*cap_spread}
Cb1_n   out_n   b1_n    {2.8f*cap_spread}
Cb2_n   out_n   b2_n    {5.6f*cap_spread}
Nb0_n   b0_n    band0   vss     vss  nmos_lvt nfin=2 l=20n
Nb1_n   b1_n    band1   vss     vss  nmos_lvt nfin=4 l=20n
Nb2_n   b2_n    band2   vss     vss  nmos_lvt nfin=8 l=20n

* ================= wire load =================
Cw_up_p     up_p     vss  {0.15f*wire_scale}
Cw_dn_p     dn_p     vss  {0.15f*wire_scale}
Cw_up_n     up_n     vss  {0.15f*wire_scale}
Cw_dn_n     dn_n     vss  {0.15f*wire_scale}
Cw_pbias_r  pbias_r  vss  {0.15f*wire_scale}
Cw_pbias_f  pbias_f  vss  {0.15f*wire_scale}
Cw_b0_p     b0_p     vss  {0.15f*wire_scale}
Cw_b1_p     b1_p     vss  {0.15f*wire_scale}
Cw_b2_p     b2_p     vss  {0.15f*wire_scale}
Cw_b0_n     b0_n     vss  {0.15f*wire_scale}
Cw_b1_n     b1_n     vss  {0.15f*wire_scale}
Cw_b2_n     b2_n     vss  {0.15f*wire_scale}

.ends vcdl_stage
