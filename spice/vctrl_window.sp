* ------------------------------------------------------------
* vctrl_window.sp  Window comparators on the control voltage
* ------------------------------------------------------------
.subckt vctrl_window vctrl vlo vhi below above vdd vss

* ---------------- bias, about 4 uA ----------------
Rbias    vdd    cb_n   {100k*res_spread}
Nn_cb    cb_n   cb_n   vss    vss  nmos_lvt nfin=1 l=40n

* ---------------- below: vlo against vctrl ----------------
* Eight input and four load instances a side average the threshold offset, and
* the long loads keep their share of it low.
Nn_lt    lo_t   cb_n   vss    vss  nmos_lvt nfin=2 l=40n
Nn_la1   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la2   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la3   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la4   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la5   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la6   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la7   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_la8   lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb1   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb2   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb3   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb4   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb5   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb6   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb7   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Nn_lb8   lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n
Np_ll1   lo_a   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_ll2   lo_a   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_ll3   lo_a   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_ll4   lo_a   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_lm1   lo_o   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_lm2   lo_o   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_lm3   lo_o   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_lm4   lo_o   lo_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_li1   lo_i   lo_o   vdd    vdd  pmos_lvt nfin=1 l=20n
Nn_li1   lo_i   lo_o   vss    vss  nmos_lvt nfin=1 l=20n
Np_li2   below  lo_i   vdd    vdd  pmos_lvt nfin=2 l=20n
Nn_li2   below  lo_i   vss    vss  nmos_lvt nfin=1 l=20n

* ---------------- above: vctrl against vhi ----------------
Nn_ht    hi_t   cb_n   vss    vss  nmos_lvt nfin=2 l=40n
Nn_ha1   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha2   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha3   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha4   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha5   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha6   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha7   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_ha8   hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb1   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb2   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb3   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb4   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb5   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb6   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb7   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Nn_hb8   hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n
Np_hl1   hi_a   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hl2   hi_a   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hl3   hi_a   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hl4   hi_a   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hm1   hi_o   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hm2   hi_o   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hm3   hi_o   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hm4   hi_o   hi_a   vdd    vdd  pmos_lvt nfin=1 l=160n
Np_hi1   hi_i   hi_o   vdd    vdd  pmos_lvt nfin=1 l=20n
Nn_hi1   hi_i   hi_o   vss    vss  nmos_lvt nfin=1 l=20n
Np_hi2   above  hi_i   vdd    vdd  pmos_lvt nfin=2 l=20n
Nn_hi2   above  hi_i   vss    vss  nmos_lvt nfin=1 l=20n

* ---------------- wire loads ----------------
Cw_cb_n  cb_n   vss {0.15f*wire_scale}
Cw_lo_t  lo_t   vss {0.15f*wire_scale}
Cw_lo_a  lo_a   vss {0.15f*wire_scale}
Cw_lo_o  lo_o   vss {0.15f*wire_scale}
Cw_lo_i  lo_i   vss {0.15f*wire_scale}
Cw_hi_t  hi_t   vss {0.15f*wire_scale}
Cw_hi_a  hi_a   vss {0.15f*wire_scale}
Cw_hi_o  hi_o   vss {0.15f*wire_scale}
Cw_hi_i  hi_i   vss {0.15f*wire_scale}
.ends vctrl_window
