* ------------------------------------------------------------
* vcdl_stage.sp  Current-starved differential delay stage
* ------------------------------------------------------------
.subckt vcdl_stage in_p in_n out_p out_n vctrl trim_r trim_f band0 band1 band2 vdd vss

* Every device that sets an edge is written as m one-fin instances, because
* the threshold offset belongs to each instance whatever its size. The stage
* carries three times the current and load of the first design, so that the
* many fins on up_p, dn_p, up_n and dn_n stay small against the output. Their
* charge, shared with the output as a switch opens, makes the delay depend on
* the input edge rate, and stage 1 is driven faster than the others.

* ================= out_p driver =================
* switches, 24 instances so that their offset averages over the input edge
Npi_p   up_p    in_n     out_p   vdd  pmos_lvt nfin=1 l=20n   m=24
Nni_p   out_p   in_n     dn_p    vss  nmos_lvt nfin=1 l=20n   m=24

* pull-up starvers, mirrored 1:1 from pbias_r (about 0.19 V at tt, gm/I near 7 /V)
Nps_p   up_p    pbias_r  vdd     vdd  pmos_lvt nfin=1 l=200n  m=48

* pull-down bank: starvers on vctrl, floor and trim_f
* The floor and trim currents do not follow vctrl. Their share holds the
* stage gain at 3.3 to 4.9 /V over the window and the corners, where the
* starvers alone fall from about 25 to 12 /V. Six floor instances raised the
* gain by a fifth to a quarter and took the untrimmed error at ff to 3.07 ps.
Nns_p   dn_p    vctrl    vss     vss  nmos_lvt nfin=1 l=120n  m=48   $ an offset here is a vctrl error, so many long instances
Nnx_p   dn_p    vdd      vss     vss  nmos_lvt nfin=1 l=200n  m=8    $ gm/I near 2.5 /V at vdd, so few instances do
Ntf_p   dn_p    trim_f   vss     vss  nmos_lvt nfin=1 l=60n   m=12   $ short, to keep the trim net's gate load near 2 fF

* ================= out_n driver =================
Npi_n   up_n    in_p     out_n   vdd  pmos_lvt nfin=1 l=20n   m=24
Nni_n   out_n   in_p     dn_n    vss  nmos_lvt nfin=1 l=20n   m=24
Nps_n   up_n    pbias_f  vdd     vdd  pmos_lvt nfin=1 l=200n  m=48
Nns_n   dn_n    vctrl    vss     vss  nmos_lvt nfin=1 l=120n  m=48
Nnx_n   dn_n    vdd      vss     vss  nmos_lvt nfin=1 l=200n  m=8
Ntr_n   dn_n    trim_r   vss     vss  nmos_lvt nfin=1 l=60n   m=12

* ================= pull-up bias replicas =================
* Each replica is a copy of a pull-down bank into a pmos diode of the
* starvers' own size, so the rising edge follows vctrl and the trims as the
* falling edge does. A full copy costs static current (about 0.28 mA a
* stage at tt), and a 2:1 mirror would double the diode's share of the offset.
* trim_r reaches out_p rising through pbias_r, trim_f reaches out_n rising through pbias_f.
Nrd_r   pbias_r pbias_r  vdd     vdd  pmos_lvt nfin=1 l=200n  m=48
Nrn_r   pbias_r vctrl    vss     vss  nmos_lvt nfin=1 l=120n  m=48
Nrx_r   pbias_r vdd      vss     vss  nmos_lvt nfin=1 l=200n  m=8
Nrt_r   pbias_r trim_r   vss     vss  nmos_lvt nfin=1 l=60n   m=12

Nrd_f   pbias_f pbias_f  vdd     vdd  pmos_lvt nfin=1 l=200n  m=48
Nrn_f   pbias_f vctrl    vss     vss  nmos_lvt nfin=1 l=120n  m=48
Nrx_f   pbias_f vdd      vss     vss  nmos_lvt nfin=1 l=200n  m=8
Nrt_f   pbias_f trim_f   vss     vss  nmos_lvt nfin=1 l=60n   m=12

* ================= complementary keepers =================
Nkp_p   out_p   out_n    vdd     vdd  pmos_lvt nfin=1 l=200n  m=5   $ long, to stay below the starved current
Nkn_p   out_p   out_n    vss     vss  nmos_lvt nfin=1 l=200n  m=5
Nkp_n   out_n   out_p    vdd     vdd  pmos_lvt nfin=1 l=200n  m=5
Nkn_n   out_n   out_p    vss     vss  nmos_lvt nfin=1 l=200n  m=5

* ================= load bands =================
* band code 0 is the fastest
* The weights are below binary, so that the early codes, whose steps are the
* largest against the load, still overlap inside the window narrowed by the
* comparators' offsets at ss. C0 is raised to keep the range at ff.
C0_p    out_p   vss     {3.3f*cap_spread}
Cb0_p   out_p   b0_p    {3.2f*cap_spread}
Cb1_p   out_p   b1_p    {7.1f*cap_spread}
Cb2_p   out_p   b2_p    {16.0f*cap_spread}
Nb0_p   b0_p    band0   vss     vss  nmos_lvt nfin=1 l=20n   m=5    $ switch fins scale with the cap
Nb1_p   b1_p    band1   vss     vss  nmos_lvt nfin=1 l=20n   m=10
Nb2_p   b2_p    band2   vss     vss  nmos_lvt nfin=1 l=20n   m=23

C0_n    out_n   vss     {3.3f*cap_spread}
Cb0_n   out_n   b0_n    {3.2f*cap_spread}
Cb1_n   out_n   b1_n    {7.1f*cap_spread}
Cb2_n   out_n   b2_n    {16.0f*cap_spread}
Nb0_n   b0_n    band0   vss     vss  nmos_lvt nfin=1 l=20n   m=5
Nb1_n   b1_n    band1   vss     vss  nmos_lvt nfin=1 l=20n   m=10
Nb2_n   b2_n    band2   vss     vss  nmos_lvt nfin=1 l=20n   m=23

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
