clocks bench: ckin_buf, div4 and phase_monitor
* ------------------------------------------------------------
* clocks.sp  Input buffer, divider and phase monitor bench
* ------------------------------------------------------------

* ---------------- supplies ----------------

vsupply      vdd  0  {vdd}
vground      vss  0  0

* ---------------- forwarded clock ----------------

* ideal pulses of 20 ps edges, each inverted by a kit inverter onto its pin
vdrive_p     drive_p  0  pulse({vdd} 0 {clock_start} 20p 20p {period/2-20p} {period})
vdrive_n     drive_n  0  pulse(0 {vdd} {clock_start} 20p 20p {period/2-20p} {period})
xpin_p       vss  vdd  drive_p  ckp  INVx2_ASAP7_75t_L
xpin_n       vss  vdd  drive_n  ckn  INVx2_ASAP7_75t_L
Cw_ckp       ckp  vss  {0.15f*wire_scale}
Cw_ckn       ckn  vss  {0.15f*wire_scale}

* en_line and the monitor's ideal sources come from the generated stimulus file

* ---------------- input buffer and divider ----------------

xckin        ckp ckn en_line ref_p ref_n ref_pd ref_div vdd vss  ckin_buf
xdiv         ref_div clk_div vdd vss  div4

* first replica stage's input on ref_p and ref_n, a buffer input on ref_pd
* As in the IP, each output drives 24+24 one-fin gates, and each inverter's
* output carries about a stage output's band load.
Nstage_p_up     stage_p      ref_p    vdd  vdd  pmos_lvt  nfin=1  l=20n  m=24
Nstage_p_down   stage_p      ref_p    vss  vss  nmos_lvt  nfin=1  l=20n  m=24
Nstage_n_up     stage_n      ref_n    vdd  vdd  pmos_lvt  nfin=1  l=20n  m=24
Nstage_n_down   stage_n      ref_n    vss  vss  nmos_lvt  nfin=1  l=20n  m=24
Ndummy_pd_up    dummy_pd     ref_pd   vdd  vdd  pmos_lvt  nfin=1  l=20n  m=24
Ndummy_pd_down  dummy_pd     ref_pd   vss  vss  nmos_lvt  nfin=1  l=20n  m=24
Cload_stage_p   stage_p      vss  {10f*cap_spread}
Cload_stage_n   stage_n      vss  {10f*cap_spread}
Cload_dummy_pd  dummy_pd     vss  {10f*cap_spread}
Cw_ref_p        ref_p        vss  {0.15f*wire_scale}
Cw_ref_n        ref_n        vss  {0.15f*wire_scale}
Cw_ref_pd       ref_pd       vss  {0.15f*wire_scale}
Cw_ref_div      ref_div      vss  {0.15f*wire_scale}

* logic clock load
Cload_clk_div   clk_div      vss  {5f*cap_spread}

* ---------------- phase monitor ----------------

* bench buffers, one inverter from each ideal source
Nbuffer_ref_up    monitor_ref    monitor_ref_src    vdd  vdd  pmos_lvt  nfin=2  l=20n
Nbuffer_ref_down  monitor_ref    monitor_ref_src    vss  vss  nmos_lvt  nfin=2  l=20n
Nbuffer_p1_up     monitor_p1     monitor_p1_src     vdd  vdd  pmos_lvt  nfin=2  l=20n
Nbuffer_p1_down   monitor_p1     monitor_p1_src     vss  vss  nmos_lvt  nfin=2  l=20n
Nbuffer_p2_up     monitor_p2     monitor_p2_src     vdd  vdd  pmos_lvt  nfin=2  l=20n
Nbuffer_p2_down   monitor_p2     monitor_p2_src     vss  vss  nmos_lvt  nfin=2  l=20n
Nbuffer_p3_up     monitor_p3     monitor_p3_src     vdd  vdd  pmos_lvt  nfin=2  l=20n
Nbuffer_p3_down   monitor_p3     monitor_p3_src     vss  vss  nmos_lvt  nfin=2  l=20n
Nbuffer_p4_up     monitor_p4     monitor_p4_src     vdd  vdd  pmos_lvt  nfin=2  l=20n
Nbuffer_p4_down   monitor_p4     monitor_p4_src     vss  vss  nmos_lvt  nfin=2  l=20n

xmonitor     monitor_ref monitor_p1 monitor_p2 monitor_p3 monitor_p4 early inwin harm vdd vss  phase_monitor

Cw_monitor_ref    monitor_ref    vss  {0.15f*wire_scale}
Cw_monitor_p1     monitor_p1     vss  {0.15f*wire_scale}
Cw_monitor_p2     monitor_p2     vss  {0.15f*wire_scale}
Cw_monitor_p3     monitor_p3     vss  {0.15f*wire_scale}
Cw_monitor_p4     monitor_p4     vss  {0.15f*wire_scale}

Cload_early  early  vss  {1f*cap_spread}
Cload_inwin  inwin  vss  {1f*cap_spread}
Cload_harm   harm   vss  {1f*cap_spread}

* ---------------- analysis ----------------

.options method=trap
* Start from zero with uic, because the operating point of the latches
* does not converge with the FinFET models (gmin and source stepping both fail).
.tran {step} {stop} 0 {max_step} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata clocks.dat v(ckp) v(ckn) v(en_line) v(ref_p) v(ref_n) v(ref_pd) v(clk_div) v(monitor_ref) v(monitor_p4) v(early) v(inwin) v(harm)
echo RXDLL_END
.endc
.end
