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

* ---------------- delay line ----------------
xs1   ref_p ref_n s1p s1n vctrl trim_r1 trim_f1 band0 band1 band2 vdd vss vcdl_stage
xs2   s1p   s1n   s2p s2n vctrl trim_r2 trim_f2 band0 band1 band2 vdd vss vcdl_stage
xs3   s2p   s2n   s3p s3n vctrl trim_r3 trim_f3 band0 band1 band2 vdd vss vcdl_stage
xs4   s3p   s3n   s4p s4n vctrl trim_r4 trim_f4 band0 band1 band2 vdd vss vcdl_stage

* ---------------- stage 4 dummy load ----------------
* Stage 4 drives no next stage, so two buffer inputs on each output stand in
* for one, to keep its delay equal to the others.
xdm4p1 s4p dm4p1 vdd vss phase_buffer
xdm4p2 s4p dm4p2 vdd vss phase_buffer
xdm4n1 s4n dm4n1 vdd vss phase_buffer
xdm4n2 s4n dm4n2 vdd vss phase_buffer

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
* ref_p drives a stage input of twice a buffer's input, so a second buffer
* input pads ref_pd to the same load and keeps their delays equal.
xpbd  ref_pd ref_dummy vdd vss phase_buffer
Cwr1  ref_fb  vss {5f*wire_scale*cap_spread}
Rwr   ref_fb  ref_far {100*wire_scale*res_spread}
Cwr2  ref_far vss {5f*wire_scale*cap_spread}
xsr   ref_far vdd vss sampler_load

* ---------------- wire load ----------------
Cw_ref_p   ref_p   vss {0.15f*wire_scale}
Cw_ref_n   ref_n   vss {0.15f*wire_scale}
Cw_ref_pd  ref_pd  vss {0.15f*wire_scale}
Cw_ref_dummy ref_dummy vss {0.15f*wire_scale}
Cw_dm4p1   dm4p1   vss {0.15f*wire_scale}
Cw_dm4p2   dm4p2   vss {0.15f*wire_scale}
Cw_dm4n1   dm4n1   vss {0.15f*wire_scale}
Cw_dm4n2   dm4n2   vss {0.15f*wire_scale}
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
* rxdll_eq  Phase equaliser: clock generator, eight interval channels,
* trim integrators and the slot current
* ================================================================
* Benches that exercise the equaliser alone instantiate this part, so that
* they see the IP's wiring.
.subckt eq_tap in out vdd vss
Np1  mid  in  vdd vdd pmos_lvt nfin=1 l=20n
Nn1  mid  in  vss vss nmos_lvt nfin=1 l=20n
Np2  out  mid vdd vdd pmos_lvt nfin=3 l=20n
Nn2  out  mid vss vss nmos_lvt nfin=3 l=20n
Cw   mid  vss {0.15f*wire_scale}
.ends eq_tap

.subckt rxdll_eq p0 p1 p2 p3 p4 p5 p6 p7 clk_div eq_en eq_gear eq_preset ieq
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 vdd vss
* ---------------- phase taps ----------------
* Every phase drives one tap buffer, so that the slot counter (P2) and the
* slot window (P4) load their phases no more than the others. phi1 is
* retimed on P0 itself, whose few extra gates move it by about 0.1 ps.
xtap0 p0 tp0 vdd vss eq_tap
xtap1 p1 tp1 vdd vss eq_tap
xtap2 p2 tp2 vdd vss eq_tap
xtap3 p3 tp3 vdd vss eq_tap
xtap4 p4 tp4 vdd vss eq_tap
xtap5 p5 tp5 vdd vss eq_tap
xtap6 p6 tp6 vdd vss eq_tap
xtap7 p7 tp7 vdd vss eq_tap
xeqclk clk_div p0 tp2 eq_en eq_gear phi1 sx sg sgb sr h2r sl_r1 sl_r2 sl_r3 sl_r4 sl_f1 sl_f2 sl_f3 sl_f4 vdd vss eq_clockgen
* stage k: r times P(k-1) to P(k), f times P(k+3) to P(k+4)
xdvvc1 p0 p1 p4 p5 phi1 sx sg sgb sr sl_r1 sl_f1 ieq ichg xbus slot vrefb g_r1 g_f1 vdd vss dvvc
xdvvc2 p1 p2 p5 p6 phi1 sx sg sgb sr sl_r2 sl_f2 ieq ichg xbus slot vrefb g_r2 g_f2 vdd vss dvvc
xdvvc3 p2 p3 p6 p7 phi1 sx sg sgb sr sl_r3 sl_f3 ieq ichg xbus slot vrefb g_r3 g_f3 vdd vss dvvc
xdvvc4 p3 p4 p7 p0 phi1 sx sg sgb sr sl_r4 sl_f4 ieq ichg xbus slot vrefb g_r4 g_f4 vdd vss dvvc
xavg1  g_r1 g_f1 sx eq_preset ieq vref vmid xbus trim_r1 trim_f1 vdd vss averager
xavg2  g_r2 g_f2 sx eq_preset ieq vref vmid xbus trim_r2 trim_f2 vdd vss averager
xavg3  g_r3 g_f3 sx eq_preset ieq vref vmid xbus trim_r3 trim_f3 vdd vss averager
xavg4  g_r4 g_f4 sx eq_preset ieq vref vmid xbus trim_r4 trim_f4 vdd vss averager
xsink  xbus slot tp4 h2r sx eq_gear ieq vref vmid vrefa vrefb vdd vss eq_sink
* ---------------- wire load ----------------
* shared nets run along all four stages
Cw_phi1  phi1  vss {0.6f*wire_scale}
Cw_sx    sx    vss {0.6f*wire_scale}
Cw_sg    sg    vss {0.6f*wire_scale}
Cw_sr    sr    vss {0.6f*wire_scale}
Cw_sgb   sgb   vss {0.6f*wire_scale}
Cw_h2r   h2r   vss {0.6f*wire_scale}
Cw_sl_r1 sl_r1 vss {0.3f*wire_scale}
Cw_sl_r2 sl_r2 vss {0.3f*wire_scale}
Cw_sl_r3 sl_r3 vss {0.3f*wire_scale}
Cw_sl_r4 sl_r4 vss {0.3f*wire_scale}
Cw_sl_f1 sl_f1 vss {0.3f*wire_scale}
Cw_sl_f2 sl_f2 vss {0.3f*wire_scale}
Cw_sl_f3 sl_f3 vss {0.3f*wire_scale}
Cw_sl_f4 sl_f4 vss {0.3f*wire_scale}
Cw_ichg  ichg  vss {0.6f*wire_scale}
* Holds the bus within about 15 mV while no window conducts between two,
* so the charging current stays saturated through the gap.
Cbus     ichg  vss {20f*cap_spread}
Cw_xbus  xbus  vss {0.6f*wire_scale}
Cw_slot  slot  vss {0.6f*wire_scale}
Cw_vref  vref  vss {0.6f*wire_scale}
Cw_vmid  vmid  vss {0.6f*wire_scale}
Cw_vrefa vrefa vss {0.15f*wire_scale}
Cw_vrefb vrefb vss {0.6f*wire_scale}
Cw_g_r1  g_r1  vss {0.15f*wire_scale}
Cw_g_f1  g_f1  vss {0.15f*wire_scale}
Cw_g_r2  g_r2  vss {0.15f*wire_scale}
Cw_g_f2  g_f2  vss {0.15f*wire_scale}
Cw_g_r3  g_r3  vss {0.15f*wire_scale}
Cw_g_f3  g_f3  vss {0.15f*wire_scale}
Cw_g_r4  g_r4  vss {0.15f*wire_scale}
Cw_g_f4  g_f4  vss {0.15f*wire_scale}
.ends rxdll_eq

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
