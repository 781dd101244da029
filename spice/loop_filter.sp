* ------------------------------------------------------------
* loop_filter.sp  Loop capacitor, preset switch and window divider
* ------------------------------------------------------------
.subckt loop_filter vctrl preset vlo vmid vhi vdd vss

Cfilt    vctrl  vss    {2.05p*cap_spread}  $ centred between the slowest ss model case and the ff loop run

* ---------------- preset switch ----------------
* inverter for the gate's pmos side
Np_pi    preset_n preset vdd  vdd  pmos_lvt nfin=2  l=20n
Nn_pi    preset_n preset vss  vss  nmos_lvt nfin=1  l=20n
* l=40n keeps the gate's off leakage low for standby droop
Np_tg    vctrl  preset_n vmid vdd  pmos_lvt nfin=32 l=40n
Nn_tg    vctrl  preset   vmid vss  nmos_lvt nfin=16 l=40n

* ---------------- divider ----------------
* vmid = 0.47 vdd, window +/- 0.0714 vdd, set by the line's gain. The 80 uA is set by preset settling,
* because the divider's 2 kohm source resistance dominates the filter's time constant.
Rtop     vdd    vhi    {4.013k*res_spread}
Rhigh    vhi    vmid   {0.625k*res_spread}
Rlow     vmid   vlo    {0.625k*res_spread}
Rbottom  vlo    vss    {3.488k*res_spread}

Cw_preset_n preset_n vss {0.15f*wire_scale}
.ends loop_filter
