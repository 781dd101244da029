* ------------------------------------------------------------
* pfd.sp  Dynamic tri-state phase-frequency detector
* ------------------------------------------------------------
.subckt pfd ref fb en up dn vdd vss

* ---------------- up half, clocked by ref ----------------
* Every device is single-fin instances, so that its offset falls by sqrt(m).
* The internal and reset devices are m=4, twice the old fin count, for a
* further sqrt(2). The clocked inputs are two single-fin lines each, so ref
* and fb each carry four fins of gate, the load that the phase padding in
* rxdll.sp matches.
* xu precharges while ref is low, yu falls on the rising edge of ref
Np_up1   up_n1  rst    vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Np_up2a  xu     ref    up_n1  vdd  pmos_lvt nfin=1 l=20n
Np_up2b  xu     ref    up_n1  vdd  pmos_lvt nfin=1 l=20n
Nn_up3   xu     rst    vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_up4   yu     xu     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_up5a  yu     ref    up_m   vss  nmos_lvt nfin=1 l=20n
Nn_up5b  yu     ref    up_m   vss  nmos_lvt nfin=1 l=20n
Nn_up6   up_m   xu     vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_up7   up     yu     vdd    vdd  pmos_lvt nfin=1 l=20n m=3
Nn_up7   up     yu     vss    vss  nmos_lvt nfin=1 l=20n m=2

* ---------------- dn half, clocked by fb ----------------
Np_dn1   dn_n1  rst    vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Np_dn2a  xd     fb     dn_n1  vdd  pmos_lvt nfin=1 l=20n
Np_dn2b  xd     fb     dn_n1  vdd  pmos_lvt nfin=1 l=20n
Nn_dn3   xd     rst    vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_dn4   yd     xd     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_dn5a  yd     fb     dn_m   vss  nmos_lvt nfin=1 l=20n
Nn_dn5b  yd     fb     dn_m   vss  nmos_lvt nfin=1 l=20n
Nn_dn6   dn_m   xd     vss    vss  nmos_lvt nfin=1 l=20n m=4
Np_dn7   dn     yd     vdd    vdd  pmos_lvt nfin=1 l=20n m=3
Nn_dn7   dn     yd     vss    vss  nmos_lvt nfin=1 l=20n m=2

* ---------------- reset ----------------
* rst = not(en and (yu or yd)): high when up and dn are both high, or en is low
Np_rs1   rst    en     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Np_rs2   rst    yu     rs_p   vdd  pmos_lvt nfin=1 l=20n m=4
Np_rs3   rs_p   yd     vdd    vdd  pmos_lvt nfin=1 l=20n m=4
Nn_rs1   rst    en     rs_n   vss  nmos_lvt nfin=1 l=20n m=4
Nn_rs2   rs_n   yu     vss    vss  nmos_lvt nfin=1 l=20n m=4
Nn_rs3   rs_n   yd     vss    vss  nmos_lvt nfin=1 l=20n m=4

* rs_p, up_m and dn_m float between two off devices while the detector is
* idle, and the kit's models have no junction leakage, so the operating point
* at ss and -40 C found no solution. The resistors stand in for that leakage.
Rk_rs_p  rs_p   vss    {1g*res_spread}
Rk_up_m  up_m   vss    {1g*res_spread}
Rk_dn_m  dn_m   vss    {1g*res_spread}

* ---------------- wire loads ----------------
Cw_up_n1 up_n1  vss {0.15f*wire_scale}
Cw_xu    xu     vss {0.15f*wire_scale}
Cw_yu    yu     vss {0.15f*wire_scale}
Cw_up_m  up_m   vss {0.15f*wire_scale}
Cw_dn_n1 dn_n1  vss {0.15f*wire_scale}
Cw_xd    xd     vss {0.15f*wire_scale}
Cw_yd    yd     vss {0.15f*wire_scale}
Cw_dn_m  dn_m   vss {0.15f*wire_scale}
Cw_rst   rst    vss {0.15f*wire_scale}
Cw_rs_p  rs_p   vss {0.15f*wire_scale}
Cw_rs_n  rs_n   vss {0.15f*wire_scale}
.ends pfd
