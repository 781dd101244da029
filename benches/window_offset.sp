RXDLL window comparators with vctrl swept
* ------------------------------------------------------------------
* window_offset.sp  Trip points of below and above against vlo and vhi
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip   vdd    0      {vdd}
vss      vss    0      0

* ---------------- blocks ----------------
* The filter's divider sets vlo and vhi, and the preset switch stays open.
vpre     preset 0      0
vvc      vctrl  0      {vmid}
xlf      vctrl  preset vlo    vmid   vhi    vdd    vss    loop_filter
xwin     vctrl  vlo    vhi    below  above  vdd    vss    vctrl_window

Cw_vlo   vlo    vss {0.15f*wire_scale}
Cw_vhi   vhi    vss {0.15f*wire_scale}
Cw_below below  vss {0.15f*wire_scale}
Cw_above above  vss {0.15f*wire_scale}

* ---------------- analysis ----------------
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata window_offset.dat v(below) v(above) v(vlo) v(vhi)
echo RXDLL_END
.endc
.dc vvc {vstart} {vstop} {vstep}
.end
