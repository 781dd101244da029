* ------------------------------------------------------------------
* rxdll.sp  Receive clock generator, analog top level
* ------------------------------------------------------------------
.subckt rxdll ckp ckn ibias p0 p1 p2 p3 p4 p5 p6 p7 clk_div
+ en en_line en_loop preset band0 band1 band2 eq_en eq_preset
+ early inwin harm below above vdd vss

* ---------------- clock input and divider ----------------
xin   ckp ckn en_line ref_p ref_n ref_pd ref_div vdd vss ckin_buf
xdiv  ref_div clk_div vdd vss div4

* ---------------- delay line ----------------
xs1   ref_p ref_n s1p s1n vctrl trim_r1 trim_f1 band0 band1 band2 vdd vss vcdl_stage
xs2   s1p   s1n   s2p s2n vctrl trim_r2 trim_f2 band0 band1 band2 vdd vss vcdl_stage
xs3   s2p   s2n   s3p s3n vctrl trim_r3 trim_f3 band0 band1 band2 vdd vss vcdl_stage
xs4   s3p   s3n   s4p s4n vctrl trim_r4 trim_f4 band0 band1 band2 vdd vss vcdl_stage

* ---------------- phase buffers ----------------
xpb1  s1p p1 vdd vss phase_buffer
xpb2  s2p p2 vdd vss phase_buffer
xpb3  s3p p3 vdd vss phase_buffer
xpb4  s4p p4 vdd vss phase_buffer
xpb5  s1n p5 vdd vss phase_buffer
xpb6  s2n p6 vdd vss phase_buffer
xpb7  s3n p7 vdd vss phase_buffer
xpb0  s4n p0 vdd vss phase_buffer

* ---------------- reference replica ----------------
* The detector's reference passes through a phase buffer with a phase's
* own wire and sampler load, so that P4's buffer delay cancels.
xpbr  ref_pd ref_fb vdd vss phase_buffer
Cwr1  ref_fb  vss {5f*wire_scale*cap_spread}
Rwr   ref_fb  ref_far {100*wire_scale*res_spread}
Cwr2  ref_far vss {5f*wire_scale*cap_spread}
xsr1  ref_far vdd vss sampler_load
xsr2  ref_far vdd vss sampler_load
xsr3  ref_far vdd vss sampler_load
xsr4  ref_far vdd vss sampler_load

* ---------------- main loop ----------------
xbias ibias en icp ieq vdd vss bias
xpfd  ref_fb p4 en_loop up dn vdd vss pfd
xcp   up dn en_loop icp vctrl vdd vss charge_pump
xlf   vctrl preset vlo vmid vhi vdd vss loop_filter
xwin  vctrl vlo vhi below above vdd vss vctrl_window
xmon  ref_fb p1 p2 p3 p4 early inwin harm vdd vss phase_monitor

* ---------------- equaliser ----------------
*EQUALISER*

* ---------------- wire load ----------------
Cw_ref_p   ref_p   vss {0.15f*wire_scale}
Cw_ref_n   ref_n   vss {0.15f*wire_scale}
Cw_ref_pd  ref_pd  vss {0.15f*wire_scale}
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_s1p     s1p     vss {0.15f*wire_scale}
Cw_s1n     s1n     vss {0.15f*wire_scale}
Cw_s2p     s2p     vss {0.15f*wire_scale}
Cw_s2n     s2n     vss {0.15f*wire_scale}
Cw_s3p     s3p     vss {0.15f*wire_scale}
Cw_s3n     s3n     vss {0.15f*wire_scale}
Cw_s4p     s4p     vss {0.15f*wire_scale}
Cw_s4n     s4n     vss {0.15f*wire_scale}
Cw_up      up      vss {0.15f*wire_scale}
Cw_dn      dn      vss {0.15f*wire_scale}
Cw_icp     icp     vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}
Cw_vlo     vlo     vss {0.15f*wire_scale}
Cw_vmid    vmid    vss {0.15f*wire_scale}
Cw_vhi     vhi     vss {0.15f*wire_scale}
.ends rxdll
