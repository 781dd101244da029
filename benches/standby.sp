RXDLL equaliser trims in standby
* ------------------------------------------------------------------
* standby.sp  Equaliser trims with the line and clocks stopped
* ------------------------------------------------------------------
.param band0      = 0
.param band1      = 0
.param band2      = 0
.param vctrl_hold = 0.33
.param mean_start = 0.18

* ---------------- supplies ----------------
Vsup      vdd  0  {vdd}
Vgnd      vss  0  0

* ---------------- bias ----------------
* 20 uA from the chip's bias block. The pump's mirror input stands in for
* the charge pump on icp.
Ibias     vdd  ibias  20u
Ven       en   0  {vdd}
xbias     ibias en icp ieq vdd vss bias
Nicp_load icp  icp  vdd  vdd pmos_lvt nfin=4 l=40n

* ---------------- held controls ----------------
* vctrl sits on the filter capacitor at the lock point, and the band code
* and the enables are static logic levels in standby.
Vvctrl    vctrl   0  {vctrl_hold}
Vband0    band0   0  {vdd*band0}
Vband1    band1   0  {vdd*band1}
Vband2    band2   0  {vdd*band2}
Veq_en    eq_en   0  0
Vclk_div  clk_src 0  0

* ---------------- stopped line ----------------
* ckin_buf holds the line input with ref_p low, shown here by kit inverters.
xdrv_p    vss vdd vdd  ref_p   INVx2_ASAP7_75t_L
xdrv_n    vss vdd vss  ref_n   INVx2_ASAP7_75t_L
xdrv_div  vss vdd clk_src clk_div_n INVx2_ASAP7_75t_L
xdrv_divb vss vdd clk_div_n clk_div INVx2_ASAP7_75t_L

* edge replicas, trims at vdd/2 on the IP's divider
xs6   ref_p ref_n s6p s6n trim0 trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
xs0   s6p   s6n   s0p s0n vctrl trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
Rt0_up  vdd    trim0  {4k*res_spread}
Rt0_dn  trim0  vss    {4k*res_spread}
Ct0     trim0  vss    {20f*cap_spread}
xdm4p0 s0p dm0p   vdd vss phase_buffer
Cd_dm0p   dm0p  vss {5f*wire_scale*cap_spread}
xpbr  s0n ref_fb vdd vss phase_buffer

xs1   s0p   s0n   s1p s1n vctrl trim_r1 trim_f1 band0 band1 band2 vdd vss vcdl_stage
xs2   s1p   s1n   s2p s2n vctrl trim_r2 trim_f2 band0 band1 band2 vdd vss vcdl_stage
xs3   s2p   s2n   s3p s3n vctrl trim_r3 trim_f3 band0 band1 band2 vdd vss vcdl_stage
xs4   s3p   s3n   s4p s4n vctrl trim_r4 trim_f4 band0 band1 band2 vdd vss vcdl_stage
xs5   s4p   s4n   s5p s5n trim0 trim0 trim0 band0 band1 band2 vdd vss vcdl_stage
xdm4p1 s5p dm4p1 vdd vss phase_buffer
Cd_dm4p1   dm4p1  vss {5f*wire_scale*cap_spread}
xdm4n1 s5n dm4n1 vdd vss phase_buffer
Cd_dm4n1   dm4n1  vss {5f*wire_scale*cap_spread}

* ---------------- phase buffers ----------------
xpb1  s1p p1 vdd vss phase_buffer
xpb2  s2p p2 vdd vss phase_buffer
xpb3  s3p p3 vdd vss phase_buffer
xpb4  s4p p4 vdd vss phase_buffer
xpb5  s1n p5 vdd vss phase_buffer
xpb6  s2n p6 vdd vss phase_buffer
xpb7  s3n p7 vdd vss phase_buffer
xpb0  s4n p0 vdd vss phase_buffer

* ---------------- equaliser ----------------
xeqclk clk_div p0 eq_en phi1 phi2 phi3 vdd vss eq_clockgen
xdvvc1 p4 p1 p0 p5 phi1 phi2 phi3 ieq ichg mean q_r1 q_f1 vdd vss dvvc
xdvvc2 p5 p2 p1 p6 phi1 phi2 phi3 ieq ichg mean q_r2 q_f2 vdd vss dvvc
xdvvc3 p6 p3 p2 p7 phi1 phi2 phi3 ieq ichg mean q_r3 q_f3 vdd vss dvvc
xdvvc4 p7 p4 p3 p0 phi1 phi2 phi3 ieq ichg mean q_r4 q_f4 vdd vss dvvc
xavg1  q_r1 q_f1 mean phi2 eq_en eq_preset ieq trim_r1 trim_f1 vdd vss averager
xavg2  q_r2 q_f2 mean phi2 eq_en eq_preset ieq trim_r2 trim_f2 vdd vss averager
xavg3  q_r3 q_f3 mean phi2 eq_en eq_preset ieq trim_r3 trim_f3 vdd vss averager
xavg4  q_r4 q_f4 mean phi2 eq_en eq_preset ieq trim_r4 trim_f4 vdd vss averager

* ---------------- wire load ----------------
Cw_ref_p   ref_p   vss {0.15f*wire_scale}
Cw_ref_n   ref_n   vss {0.15f*wire_scale}
Cw_s6p     s6p     vss {0.15f*wire_scale}
Cw_s6n     s6n     vss {0.15f*wire_scale}
Cw_s0p     s0p     vss {0.15f*wire_scale}
Cw_s0n     s0n     vss {0.15f*wire_scale}
Cw_s5p     s5p     vss {0.15f*wire_scale}
Cw_s5n     s5n     vss {0.15f*wire_scale}
Cw_trim0   trim0   vss {0.15f*wire_scale}
Cw_s1p     s1p     vss {0.15f*wire_scale}
Cw_s1n     s1n     vss {0.15f*wire_scale}
Cw_s2p     s2p     vss {0.15f*wire_scale}
Cw_s2n     s2n     vss {0.15f*wire_scale}
Cw_s3p     s3p     vss {0.15f*wire_scale}
Cw_s3n     s3n     vss {0.15f*wire_scale}
Cw_s4p     s4p     vss {0.15f*wire_scale}
Cw_s4n     s4n     vss {0.15f*wire_scale}
Cw_icp     icp     vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}
Cw_clk_div clk_div vss {0.15f*wire_scale}
Cw_phi1    phi1    vss {0.15f*wire_scale}
Cw_phi2    phi2    vss {0.15f*wire_scale}
Cw_phi3    phi3    vss {0.15f*wire_scale}
Cw_ichg    ichg    vss {0.15f*wire_scale}
Cw_mean    mean    vss {0.15f*wire_scale}
Cw_trim_r1 trim_r1 vss {0.15f*wire_scale}
Cw_trim_f1 trim_f1 vss {0.15f*wire_scale}
Cw_trim_r2 trim_r2 vss {0.15f*wire_scale}
Cw_trim_f2 trim_f2 vss {0.15f*wire_scale}
Cw_trim_r3 trim_r3 vss {0.15f*wire_scale}
Cw_trim_f3 trim_f3 vss {0.15f*wire_scale}
Cw_trim_r4 trim_r4 vss {0.15f*wire_scale}
Cw_trim_f4 trim_f4 vss {0.15f*wire_scale}

* ---------------- start ----------------
* The operating point does not converge with the FinFET models, so the run
* starts from zero with uic. The clock generator starts parked with phi3
* high, which holds the interval charges at zero through the standby, the
* mean bus at its level during updates and the mid-range dividers charged.
.ic v(xeqclk.t)=0 v(xeqclk.tb)={vdd} v(xeqclk.u)=0 v(xeqclk.ub)={vdd} v(xeqclk.winb)={vdd}
.ic v(phi1)=0 v(phi2)=0 v(phi3)={vdd} v(mean)={mean_start}
.ic v(xavg1.half)={vdd/2} v(xavg2.half)={vdd/2} v(xavg3.half)={vdd/2} v(xavg4.half)={vdd/2}
* the averagers' outputs are held at mid-range with the equaliser off
.ic v(xavg1.out_r)={vdd/2} v(xavg1.out_f)={vdd/2}
.ic v(xavg2.out_r)={vdd/2} v(xavg2.out_f)={vdd/2}
.ic v(xavg3.out_r)={vdd/2} v(xavg3.out_f)={vdd/2}
.ic v(xavg4.out_r)={vdd/2} v(xavg4.out_f)={vdd/2}

* ---------------- analysis ----------------
.include standby_analysis.sp
.end
