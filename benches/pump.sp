RXDLL pump testbench: bias, charge_pump, pfd, loop_filter, vctrl_window
* ------------------------------------------------------------
* pump.sp  Charge pump, detector and window testbench
* ------------------------------------------------------------

* ---------------- supplies ----------------
vsup     vdd    0      {vdd}
vgnd     vss    0      0

* chip bias block
ibias    vdd    ibias  20u

* ---------------- clocks ----------------
* ideal pulses buffered by two inverters each, so the detector sees real edges
vref     ref_s  0      pulse(0 {vdd} {ref_td} 20p 20p {ref_pw} {ref_per})
vfb      fb_s   0      pulse(0 {vdd} {fb_td}  20p 20p {fb_pw}  {fb_per})
Np_r1    ref_b  ref_s  vdd    vdd  pmos_lvt nfin=3 l=20n
Nn_r1    ref_b  ref_s  vss    vss  nmos_lvt nfin=2 l=20n
Np_r2    ref    ref_b  vdd    vdd  pmos_lvt nfin=3 l=20n
Nn_r2    ref    ref_b  vss    vss  nmos_lvt nfin=2 l=20n
Np_f1    fb_b   fb_s   vdd    vdd  pmos_lvt nfin=3 l=20n
Nn_f1    fb_b   fb_s   vss    vss  nmos_lvt nfin=2 l=20n
Np_f2    fb     fb_b   vdd    vdd  pmos_lvt nfin=3 l=20n
Nn_f2    fb     fb_b   vss    vss  nmos_lvt nfin=2 l=20n
Cw_ref_b ref_b  vss    {0.15f*wire_scale}
Cw_ref   ref    vss    {0.15f*wire_scale}
Cw_fb_b  fb_b   vss    {0.15f*wire_scale}
Cw_fb    fb     vss    {0.15f*wire_scale}

* ---------------- control ----------------
* en holds the detector clear until just before the first edge
ven      en     0      pwl(0 0 {en_on} 0 {en_on+20p} {vdd})
vpre     preset 0      0
* The start-up case replaces vvc with an initial condition, so vctrl floats on the filter.
vvc      vctrl  0      {vc}

* Pump current is read on its own ammeter, because the trapezoidal rule leaves the
* filter capacitor on the ideal source with an undamped step-to-step current.
vpump    vctrl  cp_out 0

* ---------------- blocks ----------------
* The bias block's en is a power-down and stays high, the loop's en parks the pump.
xbias    ibias  vdd    icp    ieq    vdd    vss    bias
xpfd     ref    fb     en     up     dn     vdd    vss    pfd
xcp      up     dn     en     icp    cp_out vdd    vss    charge_pump
xlf      vctrl  preset vlo    vmid   vhi    vdd    vss    loop_filter
xwin     vctrl  vlo    vhi    below  above  vdd    vss    vctrl_window

* ---------------- equaliser bias load ----------------
* ieq feeds the gates of four dvvc mirrors (2 fins each) and four averagers
* (5 fins each) in the IP, 28 fins at l=40n in all.
Nieq1    vdd    ieq    vss    vss  nmos_lvt nfin=7 l=40n
Nieq2    vdd    ieq    vss    vss  nmos_lvt nfin=7 l=40n
Nieq3    vdd    ieq    vss    vss  nmos_lvt nfin=7 l=40n
Nieq4    vdd    ieq    vss    vss  nmos_lvt nfin=7 l=40n
Cw_ieq   ieq    vss    {0.15f*wire_scale}

* ---------------- analysis ----------------
* The comparators' second stages have no guess of their own, and without one
* the operating point at ss and -40 C was not found.
.nodeset v(ibias)={guess_ibias} v(icp)={guess_icp} v(xcp.vbn)={guess_vbn} v(xwin.lo_o)={vdd/2} v(xwin.lo_i)={vdd/2} v(xwin.hi_o)={vdd/2} v(xwin.hi_i)={vdd/2}

* The default charge tolerance stalled the time step at detector edges. A tighter
* reltol cured that too, but it broke the operating point at ff and -40 C.
.option chgtol=1e-17
.tran 1p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
run
let icp = -i(vpump)
wrdata pump.dat icp v(up) v(dn) v(below) v(above) v(vctrl) v(xcp.vbp) v(xcp.vbn) v(xcp.dump) v(vlo) v(vmid) v(vhi) v(ibias) v(icp)
echo RXDLL_END
.endc
.end
