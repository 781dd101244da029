RXDLL detector and pump with vctrl held, static offset
* ------------------------------------------------------------------
* detector.sp  Detector, pump and bias at set ref to fb skews
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip   vdd    0      {vdd}
vss      vss    0      0

* chip bias block
ibias    vdd    ibias  20u

* ---------------- control ----------------
* en holds the detector clear until just before the first edge
ven      en     0      pwl(0 0 {en_on} 0 {en_on+20p} {vdd})
vvc      vctrl  0      {vctrl}

* The pump current is read on its own ammeter in series with the held vctrl.
vpump    vctrl  cp_out 0

* ---------------- clocks ----------------
* vref_src and vfb_src come from the generated stimulus file. Each drives a
* phase buffer into a lane's wire and samplers, as ref_fb and p4 are driven
* in the IP.
xdrvref  ref_src  ref  vdd  vss  phase_buffer
xdrvfb   fb_src   fb   vdd  vss  phase_buffer
xlref    ref      vdd  vss  lane_load
xlfb     fb       vdd  vss  lane_load

* Each pin carries 16 fins of gate in the IP. The detector takes 4 of them,
* and the pads stand in for the monitor, the dvvcs and the top-level pads.
Npadref_p  padref  ref  vdd  vdd  pmos_lvt nfin=3 l=20n m=2
Npadref_n  padref  ref  vss  vss  nmos_lvt nfin=3 l=20n m=2
Npadfb_p   padfb   fb   vdd  vdd  pmos_lvt nfin=3 l=20n m=2
Npadfb_n   padfb   fb   vss  vss  nmos_lvt nfin=3 l=20n m=2

* ---------------- blocks ----------------
xbias    ibias  vdd    icp    ieq    vdd    vss    bias
xpfd     ref    fb     en     up     dn     vdd    vss    pfd
xcp      up     dn     en     icp    cp_out vdd    vss    charge_pump

* ---------------- wire loads ----------------
Cw_ref_src ref_src vss {0.15f*wire_scale}
Cw_fb_src  fb_src  vss {0.15f*wire_scale}
Cw_ref     ref     vss {0.15f*wire_scale}
Cw_fb      fb      vss {0.15f*wire_scale}
Cw_padref  padref  vss {0.15f*wire_scale}
Cw_padfb   padfb   vss {0.15f*wire_scale}
Cw_up      up      vss {0.15f*wire_scale}
Cw_dn      dn      vss {0.15f*wire_scale}
Cw_icp     icp     vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}

* ---------------- analysis ----------------
.nodeset v(ibias)={vdd/2} v(icp)={vdd/2} v(xcp.vbn)={vdd/2}

* The default charge tolerance stalled the time step at detector edges.
.option method=trap chgtol=1e-17
.tran 1p {tstop} 0 {tmax}
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ref) v(fb) i(vpump)
run
let icp = -i(vpump)
wrdata detector.dat icp v(ref) v(fb)
echo RXDLL_END
.endc
.end
