* ------------------------------------------------------------
* vctrl_window.sp  Window comparators on the control voltage
* ------------------------------------------------------------
.subckt vctrl_window vctrl vlo vhi below above vdd vss

* ---------------- bias, about 4 uA ----------------
Rbias    vdd    cb_n   {100k*res_spread}
Nn_cb    cb_n   cb_n   vss    vss  nmos_lvt nfin=1 l=40n

* ---------------- below: vlo against vctrl ----------------
* The pair's offset sets how much of the window the bands lose, so every
* device that sees the input difference is many single-fin instances, 128 on
* each input and 64 on each load side. The loads are l=320n to keep their
* share of the offset below the inputs' share.
Nn_lt    lo_t   cb_n   vss    vss  nmos_lvt nfin=1 l=40n  m=2   $ two units of the reference, one for each side
Nn_la    lo_a   vlo    lo_t   vss  nmos_lvt nfin=1 l=40n  m=128
Nn_lb    lo_o   vctrl  lo_t   vss  nmos_lvt nfin=1 l=40n  m=128
Np_ll    lo_a   lo_a   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
Np_lm    lo_o   lo_a   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
* The second stage is a copy of a load side into a copy of half the tail, so
* it balances with lo_o at lo_a's level. An inverter here tripped 0.1 V away
* from it, which put below 2 to 4 mV inside vlo.
Np_li1   lo_i   lo_o   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
Nn_li1   lo_i   cb_n   vss    vss  nmos_lvt nfin=1 l=40n
Np_li2   below  lo_i   vdd    vdd  pmos_lvt nfin=2 l=20n
Nn_li2   below  lo_i   vss    vss  nmos_lvt nfin=1 l=20n

* ---------------- above: vctrl against vhi ----------------
Nn_ht    hi_t   cb_n   vss    vss  nmos_lvt nfin=1 l=40n  m=2
Nn_ha    hi_a   vctrl  hi_t   vss  nmos_lvt nfin=1 l=40n  m=128
Nn_hb    hi_o   vhi    hi_t   vss  nmos_lvt nfin=1 l=40n  m=128
Np_hl    hi_a   hi_a   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
Np_hm    hi_o   hi_a   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
Np_hi1   hi_i   hi_o   vdd    vdd  pmos_lvt nfin=1 l=320n m=64
Nn_hi1   hi_i   cb_n   vss    vss  nmos_lvt nfin=1 l=40n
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
