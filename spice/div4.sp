* ------------------------------------------------------------
* div4.sp  Divide-by-4 Johnson counter of TSPC flip-flops
* ------------------------------------------------------------
.subckt div4 ck clk_div vdd vss

* ---------------- first flip-flop ----------------

* minimum size, fed from the second flip-flop's inverted output
Nff1_xd       ff1_xp     ff2_z      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff1_xc       ff1_x      ck         ff1_xp   vdd  pmos_lvt  nfin=1  l=20n
Nff1_xn       ff1_x      ff2_z      vss      vss  nmos_lvt  nfin=1  l=20n
Nff1_yc       ff1_y      ck         vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff1_yx       ff1_y      ff1_x      ff1_yn   vss  nmos_lvt  nfin=1  l=20n
Nff1_yn       ff1_yn     ck         vss      vss  nmos_lvt  nfin=1  l=20n
Nff1_zy       ff1_z      ff1_y      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff1_zn       ff1_z      ff1_y      ff1_zn   vss  nmos_lvt  nfin=1  l=20n
Nff1_zc       ff1_zn     ck         vss      vss  nmos_lvt  nfin=1  l=20n

Nff1_q_up     ff1_q      ff1_z      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff1_q_down   ff1_q      ff1_z      vss      vss  nmos_lvt  nfin=1  l=20n

* ---------------- second flip-flop ----------------

Nff2_xd       ff2_xp     ff1_q      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff2_xc       ff2_x      ck         ff2_xp   vdd  pmos_lvt  nfin=1  l=20n
Nff2_xn       ff2_x      ff1_q      vss      vss  nmos_lvt  nfin=1  l=20n
Nff2_yc       ff2_y      ck         vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff2_yx       ff2_y      ff2_x      ff2_yn   vss  nmos_lvt  nfin=1  l=20n
Nff2_yn       ff2_yn     ck         vss      vss  nmos_lvt  nfin=1  l=20n
Nff2_zy       ff2_z      ff2_y      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nff2_zn       ff2_z      ff2_y      ff2_zn   vss  nmos_lvt  nfin=1  l=20n
Nff2_zc       ff2_zn     ck         vss      vss  nmos_lvt  nfin=1  l=20n

* ---------------- output driver ----------------

* sized for about 5 fF of logic clock load
Nout1_up      clk_div_b  ff2_z      vdd      vdd  pmos_lvt  nfin=1  l=20n
Nout1_down    clk_div_b  ff2_z      vss      vss  nmos_lvt  nfin=1  l=20n
Nout2_up      clk_div    clk_div_b  vdd      vdd  pmos_lvt  nfin=3  l=20n
Nout2_down    clk_div    clk_div_b  vss      vss  nmos_lvt  nfin=3  l=20n

* ---------------- wire loads ----------------

Cw_ff1_xp     ff1_xp     vss  {0.15f*wire_scale}
Cw_ff1_x      ff1_x      vss  {0.15f*wire_scale}
Cw_ff1_y      ff1_y      vss  {0.15f*wire_scale}
Cw_ff1_yn     ff1_yn     vss  {0.15f*wire_scale}
Cw_ff1_z      ff1_z      vss  {0.15f*wire_scale}
Cw_ff1_zn     ff1_zn     vss  {0.15f*wire_scale}
Cw_ff1_q      ff1_q      vss  {0.15f*wire_scale}
Cw_ff2_xp     ff2_xp     vss  {0.15f*wire_scale}
Cw_ff2_x      ff2_x      vss  {0.15f*wire_scale}
Cw_ff2_y      ff2_y      vss  {0.15f*wire_scale}
Cw_ff2_yn     ff2_yn     vss  {0.15f*wire_scale}
Cw_ff2_z      ff2_z      vss  {0.15f*wire_scale}
Cw_ff2_zn     ff2_zn     vss  {0.15f*wire_scale}
Cw_clk_div_b  clk_div_b  vss  {0.15f*wire_scale}

.ends div4
