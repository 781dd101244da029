* ------------------------------------------------------------------
* rxdll.sp  Receive clock generator, analog top level
* ------------------------------------------------------------------
* ================================================================
* rxdll_line  Clock input, delay line, phase buffers and reference replica
* ================================================================
* The mismatch bench runs this part alone with vctrl and the trims held, so
* it is a subcircuit of its own. Phase and ref_fb loads come from outside.
.subckt rxdll_line ckp ckn en_line ref_div p0 p1 p2 p3 p4 p5 p6 p7 ref_fb vctrl
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 band0 band1 band2 vdd vss

* ---------------- clock input ----------------
xin   ckp ckn en_line ref_p ref_n ref_pd ref_div vdd vss ckin_buf

* ---------------- edge replicas ----------------
* Part of a stage's delay follows its input edges, their rate and how far
* the falling input leads the rising one. That lead settles to about 0.6
* of its error a stage, and a stage driven by ckin_buf starts it near zero,
* so two replica stages shape stage 1's input. xs6 drives only xs0's input,
* which keeps its own lead near the line's. s0p feeds the line and s0n the
* reference replica, so their delay cancels at the detector. xs0 runs on
* vctrl, so that stage 1's input edges follow the line's. xs6 and the load
* stage xs5 only shape edges, so they run at vdd/2, inside the window, and
* leave their gate load off vctrl. Every replica trim sits at vdd/2.
xs6   ref_p ref_n s6p s6n trim0 trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
xs0   s6p   s6n   s0p s0n vctrl trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
Rt0_up  vdd    trim0  {4k*res_spread}
Rt0_dn  trim0  vss    {4k*res_spread}
Ct0     trim0  vss    {20f*cap_spread}   $ with the gates on it, settles within two reference cycles

* ---------------- delay line ----------------
xs1   s0p   s0n   s1p s1n vctrl trim_r1 trim_f1 band0 band1 band2 vdd vss vcdl_stage
xs2   s1p   s1n   s2p s2n vctrl trim_r2 trim_f2 band0 band1 band2 vdd vss vcdl_stage
xs3   s2p   s2n   s3p s3n vctrl trim_r3 trim_f3 band0 band1 band2 vdd vss vcdl_stage
xs4   s3p   s3n   s4p s4n vctrl trim_r4 trim_f4 band0 band1 band2 vdd vss vcdl_stage

* ---------------- stage 4 load ----------------
* A buffer input loads more than a stage input, whose output moves slower
* than a buffer's middle node, so stage 4 drives a fifth stage as the
* others do, and that stage a buffer input a side.
xs5   s4p   s4n   s5p s5n trim0 trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
xdm4p1 s5p dm4p1 vdd vss phase_buffer
xdm4n1 s5n dm4n1 vdd vss phase_buffer

* ---------------- dummy buffer inputs ----------------
* s0n drives the reference replica, so s0p carries a buffer input in its
* place. ref_pd carries one as ref_p carries xs6, which keeps its edges a
* half period after ref_p's for the enable latches' check on the clocks bench.
xdm4p0 s0p    dm0p vdd vss phase_buffer
xpbd   ref_pd dmpd vdd vss phase_buffer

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
* own wire and sampler load, so that P4's buffer delay cancels. It rises
* with s0n on the falling edge of the ref_p pulse whose rising edge starts
* P4's, so the first pair after a release comes from one ckp edge.
xpbr  s0n ref_fb vdd vss phase_buffer
Cwr1  ref_fb  vss {5f*wire_scale*cap_spread}
Rwr   ref_fb  ref_far {100*wire_scale*res_spread}
Cwr2  ref_far vss {5f*wire_scale*cap_spread}
xsr   ref_far vdd vss sampler_load

* ---------------- dummy outputs ----------------
* Each dummy buffer drives the near end of a phase's wire. Unloaded, its
* output switched in a fraction of a picosecond, and trap then stalled on
* the pin driver's inner node at ff.
Cd_dm0p    dm0p    vss {5f*wire_scale*cap_spread}
Cd_dmpd    dmpd    vss {5f*wire_scale*cap_spread}
Cd_dm4p1   dm4p1   vss {5f*wire_scale*cap_spread}
Cd_dm4n1   dm4n1   vss {5f*wire_scale*cap_spread}

* ---------------- wire load ----------------
Cw_ref_p   ref_p   vss {0.15f*wire_scale}
Cw_ref_n   ref_n   vss {0.15f*wire_scale}
Cw_ref_pd  ref_pd  vss {0.15f*wire_scale}
Cw_s6p     s6p     vss {0.15f*wire_scale}
Cw_s6n     s6n     vss {0.15f*wire_scale}
Cw_s0p     s0p     vss {0.15f*wire_scale}
Cw_s0n     s0n     vss {0.15f*wire_scale}
Cw_dm0p    dm0p    vss {0.15f*wire_scale}
Cw_dmpd    dmpd    vss {0.15f*wire_scale}
Cw_s5p     s5p     vss {0.15f*wire_scale}
Cw_s5n     s5n     vss {0.15f*wire_scale}
Cw_trim0   trim0   vss {0.15f*wire_scale}
Cw_dm4p1   dm4p1   vss {0.15f*wire_scale}
Cw_dm4n1   dm4n1   vss {0.15f*wire_scale}
Cw_s1p     s1p     vss {0.15f*wire_scale}
Cw_s1n     s1n     vss {0.15f*wire_scale}
Cw_s2p     s2p     vss {0.15f*wire_scale}
Cw_s2n     s2n     vss {0.15f*wire_scale}
Cw_s3p     s3p     vss {0.15f*wire_scale}
Cw_s3n     s3n     vss {0.15f*wire_scale}
Cw_s4p     s4p     vss {0.15f*wire_scale}
Cw_s4n     s4n     vss {0.15f*wire_scale}
Cw_ref_far   ref_far   vss {0.15f*wire_scale}
.ends rxdll_line

* ================================================================
* rxdll  Analog top level
* ================================================================
.subckt rxdll ckp ckn ibias p0 p1 p2 p3 p4 p5 p6 p7 clk_div
+ en en_line en_loop preset band0 band1 band2 eq_en eq_preset
+ early inwin harm below above vdd vss

* ---------------- clock input, line and phase buffers ----------------
xline ckp ckn en_line ref_div p0 p1 p2 p3 p4 p5 p6 p7 ref_fb vctrl
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 band0 band1 band2 vdd vss rxdll_line

* ---------------- divider ----------------
xdiv  ref_div clk_div vdd vss div4

* ---------------- phase load padding ----------------
* Each inverter pads its phase to P4's gate load (16 fins at l=20n from the
* detector, the monitor and the dvvc), so every phase buffer and the
* reference replica drive the same load.
Npad0_p   pad0  p0     vdd vdd pmos_lvt nfin=1 l=20n
Npad0_n   pad0  p0     vss vss nmos_lvt nfin=1 l=20n
Npad1_p   pad1  p1     vdd vdd pmos_lvt nfin=2 l=20n
Npad1_n   pad1  p1     vss vss nmos_lvt nfin=2 l=20n
Npad2_p   pad2  p2     vdd vdd pmos_lvt nfin=2 l=20n
Npad2_n   pad2  p2     vss vss nmos_lvt nfin=2 l=20n
Npad3_p   pad3  p3     vdd vdd pmos_lvt nfin=2 l=20n
Npad3_n   pad3  p3     vss vss nmos_lvt nfin=2 l=20n
Npad5_p   pad5  p5     vdd vdd pmos_lvt nfin=3 l=20n
Npad5_n   pad5  p5     vss vss nmos_lvt nfin=3 l=20n
Npad6_p   pad6  p6     vdd vdd pmos_lvt nfin=3 l=20n
Npad6_n   pad6  p6     vss vss nmos_lvt nfin=3 l=20n
Npad7_p   pad7  p7     vdd vdd pmos_lvt nfin=3 l=20n
Npad7_n   pad7  p7     vss vss nmos_lvt nfin=3 l=20n
Npadr_p   padr  ref_fb vdd vdd pmos_lvt nfin=5 l=20n
Npadr_n   padr  ref_fb vss vss nmos_lvt nfin=5 l=20n

* ---------------- main loop ----------------
xbias ibias en icp ieq vdd vss bias
xpfd  ref_fb p4 en_loop up dn vdd vss pfd
xcp   up dn en_loop icp vctrl vdd vss charge_pump
xlf   vctrl preset vlo vmid vhi vdd vss loop_filter
xwin  vctrl vlo vhi below above vdd vss vctrl_window
xmon  ref_fb p1 p2 p3 p4 early inwin harm vdd vss phase_monitor

* ---------------- equaliser ----------------
* Each dvvc senses the two intervals that end at its stage's outputs, and
* eq_clockgen retimes its window on p0.
xeqclk clk_div p0 eq_en phi1 phi2 phi3 vdd vss eq_clockgen
xdvvc1 p4 p1 p0 p5 phi1 phi2 phi3 ieq eq_ichg eq_mean q_r1 q_f1 vdd vss dvvc
xdvvc2 p5 p2 p1 p6 phi1 phi2 phi3 ieq eq_ichg eq_mean q_r2 q_f2 vdd vss dvvc
xdvvc3 p6 p3 p2 p7 phi1 phi2 phi3 ieq eq_ichg eq_mean q_r3 q_f3 vdd vss dvvc
xdvvc4 p7 p4 p3 p0 phi1 phi2 phi3 ieq eq_ichg eq_mean q_r4 q_f4 vdd vss dvvc
xavg1  q_r1 q_f1 eq_mean phi2 eq_en eq_preset ieq trim_r1 trim_f1 vdd vss averager
xavg2  q_r2 q_f2 eq_mean phi2 eq_en eq_preset ieq trim_r2 trim_f2 vdd vss averager
xavg3  q_r3 q_f3 eq_mean phi2 eq_en eq_preset ieq trim_r3 trim_f3 vdd vss averager
xavg4  q_r4 q_f4 eq_mean phi2 eq_en eq_preset ieq trim_r4 trim_f4 vdd vss averager

* ---------------- wire load ----------------
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_up      up      vss {0.15f*wire_scale}
Cw_dn      dn      vss {0.15f*wire_scale}
Cw_icp     icp     vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}
Cw_vlo     vlo     vss {0.15f*wire_scale}
Cw_vmid    vmid    vss {0.15f*wire_scale}
Cw_vhi     vhi     vss {0.15f*wire_scale}
Cw_vctrl     vctrl     vss {0.15f*wire_scale}
Cw_ref_fb    ref_fb    vss {0.15f*wire_scale}
Cw_clk_div   clk_div   vss {0.15f*wire_scale}
Cw_phi1      phi1      vss {0.15f*wire_scale}
Cw_phi2      phi2      vss {0.15f*wire_scale}
Cw_phi3      phi3      vss {0.15f*wire_scale}
Cw_eq_ichg   eq_ichg   vss {0.15f*wire_scale}
Cw_eq_mean   eq_mean   vss {0.15f*wire_scale}
Cw_q_r1      q_r1      vss {0.15f*wire_scale}
Cw_q_f1      q_f1      vss {0.15f*wire_scale}
Cw_q_r2      q_r2      vss {0.15f*wire_scale}
Cw_q_f2      q_f2      vss {0.15f*wire_scale}
Cw_q_r3      q_r3      vss {0.15f*wire_scale}
Cw_q_f3      q_f3      vss {0.15f*wire_scale}
Cw_q_r4      q_r4      vss {0.15f*wire_scale}
Cw_q_f4      q_f4      vss {0.15f*wire_scale}
Cw_trim_r1   trim_r1   vss {0.15f*wire_scale}
Cw_trim_f1   trim_f1   vss {0.15f*wire_scale}
Cw_trim_r2   trim_r2   vss {0.15f*wire_scale}
Cw_trim_f2   trim_f2   vss {0.15f*wire_scale}
Cw_trim_r3   trim_r3   vss {0.15f*wire_scale}
Cw_trim_f3   trim_f3   vss {0.15f*wire_scale}
Cw_trim_r4   trim_r4   vss {0.15f*wire_scale}
Cw_trim_f4   trim_f4   vss {0.15f*wire_scale}
Cw_pad0      pad0      vss {0.15f*wire_scale}
Cw_pad1      pad1      vss {0.15f*wire_scale}
Cw_pad2      pad2      vss {0.15f*wire_scale}
Cw_pad3      pad3      vss {0.15f*wire_scale}
Cw_pad5      pad5      vss {0.15f*wire_scale}
Cw_pad6      pad6      vss {0.15f*wire_scale}
Cw_pad7      pad7      vss {0.15f*wire_scale}
Cw_padr      padr      vss {0.15f*wire_scale}
Cw_p0        p0        vss {0.15f*wire_scale}
Cw_p1        p1        vss {0.15f*wire_scale}
Cw_p2        p2        vss {0.15f*wire_scale}
Cw_p3        p3        vss {0.15f*wire_scale}
Cw_p4        p4        vss {0.15f*wire_scale}
Cw_p5        p5        vss {0.15f*wire_scale}
Cw_p6        p6        vss {0.15f*wire_scale}
Cw_p7        p7        vss {0.15f*wire_scale}
.ends rxdll
