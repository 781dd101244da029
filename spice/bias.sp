* ------------------------------------------------------------
* bias.sp  Pump and equaliser bias mirrors
* ------------------------------------------------------------
.subckt bias ibias en icp ieq vdd vss

* ---------------- input diode ----------------
* four copies of the ieq device, so 20 uA sets the same density as 5 uA in one
Nn_in1   ibias  ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_in2   ibias  ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_in3   ibias  ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_in4   ibias  ibias  vss    vss  nmos_lvt nfin=2 l=40n

* ---------------- enable ----------------
Np_en    en_n   en     vdd    vdd  pmos_lvt nfin=1 l=20n
Nn_en    en_n   en     vss    vss  nmos_lvt nfin=1 l=20n

* ---------------- icp sink, 20 uA ----------------
Nn_cp1   cp_m   ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_cp2   cp_m   ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_cp3   cp_m   ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_cp4   cp_m   ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_cpsw  icp    en     cp_m   vss  nmos_lvt nfin=4 l=20n

* ---------------- ieq, 5 uA into its own diode ----------------
Nn_eqs   eq_m   ibias  vss    vss  nmos_lvt nfin=2 l=40n
Nn_eqsw  eq_p   en     eq_m   vss  nmos_lvt nfin=2 l=20n
Np_eqd   eq_p   eq_p   vdd    vdd  pmos_lvt nfin=2 l=40n
Np_eqm   ieq    eq_p   vdd    vdd  pmos_lvt nfin=2 l=40n
Nn_eqd   ieq    ieq    vss    vss  nmos_lvt nfin=2 l=40n

* The PMOS mirror is parked at vdd so that the pull-down does not fight it.
Np_eqof  eq_p   en     vdd    vdd  pmos_lvt nfin=1 l=20n
Nn_eqof  ieq    en_n   vss    vss  nmos_lvt nfin=2 l=20n

* ---------------- wire loads ----------------
Cw_en_n  en_n   vss {0.15f*wire_scale}
Cw_cp_m  cp_m   vss {0.15f*wire_scale}
Cw_eq_m  eq_m   vss {0.15f*wire_scale}
Cw_eq_p  eq_p   vss {0.15f*wire_scale}
.ends bias
