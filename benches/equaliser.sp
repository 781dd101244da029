RXDLL line and phase equaliser with vctrl held
* ------------------------------------------------------------------
* equaliser.sp  Line, phase buffers and equaliser from preset trims
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip  vdd     0 {vdd}
vdd_src vdd_src 0 {vdd}
vss     vss     0 0

* ---------------- forwarded clock ----------------
* The loop deck's source with a duty error: ckp is the inverse of ckp_in,
* so ckp_in is held high for (1 - duty) of the period to keep ckp high for
* duty of it. The bench reads the duty that reaches ckp.
vckp_in ckp_in 0 pulse(0 {vdd} {tlead} 20p 20p {(1-duty)*tper-20p} {tper})
vckn_in ckn_in 0 pulse({vdd} 0 {tlead} 20p 20p {(1-duty)*tper-20p} {tper})
xdrvp   vss vdd_src ckp_in ckp_drv INVx2_ASAP7_75t_L
xdrvn   vss vdd_src ckn_in ckn_drv INVx2_ASAP7_75t_L
Rsrcp   ckp_drv ckp {50*res_spread}
Rsrcn   ckn_drv ckn {50*res_spread}
Cw_ckp  ckp     vss {0.15f*wire_scale}
Cw_ckn  ckn     vss {0.15f*wire_scale}

* ---------------- held controls ----------------
vctrl   vctrl   0 {vctrl}
vband0  band0   0 {vdd*band0}
vband1  band1   0 {vdd*band1}
vband2  band2   0 {vdd*band2}
venline en_line 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
veqen   eq_en   0 {vdd}

* ---------------- line ----------------
xline ckp ckn en_line ref_div p0 p1 p2 p3 p4 p5 p6 p7 ref_fb vctrl
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 band0 band1 band2 vdd vss rxdll_line

* ---------------- stage offset ----------------
* 1 fF more on stage 2's true output, the load of a short extra wire. It
* delays both edges of s2p, so at tt with vctrl held it lengthens P1 to P2
* by about 6.7 ps and P6 to P7 by about 4.7 ps.
Coffset xline.s2p vss {offset_cap}

* ---------------- divider and equaliser ----------------
xdiv  ref_div clk_div vdd vss div4
Ieq   vdd   ieq   5u
Nbias ieq   ieq   vss vss nmos_lvt nfin=2 l=40n
xeq p0 p1 p2 p3 p4 p5 p6 p7 clk_div eq_en eq_gear eq_preset ieq
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 vdd vss rxdll_eq

* ---------------- preset and gear ----------------
* Both stand in for the sequencer and are retimed on the equaliser's own
* phases. The preset is released at the end of the slots (h2r falling),
* well after the last transfer, because a transfer under preset kicks the
* trims by up to 15 mV for a few cycles. The gear drops at the end of the
* fourth transfer after the release (sr rising), so that every update
* pairs slots and an integration of the same gear. A change inside the
* slots would give the channels unequal slot charges.
aslots  [xeq.h2r] [slots_d] eq_sense
aend    [xeq.sr]  [end_d]   eq_sense
areq    [req_pre] [req_d]   eq_sense
aslotsn slots_d slots_n eq_invert
afpre   req_d  slots_n nul nul pre_q   pre_qb   eq_hold
afgear1 pre_q  end_d   nul nul gear_q1 gear_qb1 eq_hold
afgear2 gear_q1 end_d  nul nul gear_q2 gear_qb2 eq_hold
afgear3 gear_q2 end_d  nul nul gear_q3 gear_qb3 eq_hold
afgear4 gear_q3 end_d  nul nul gear_q  gear_qb  eq_hold
apre    [pre_q]  [eq_preset] eq_drive
agear   [gear_q] [eq_gear]   eq_drive
vreq    req_pre 0 pwl(0 {vdd} {trelease} {vdd} {trelease+20p} 0)
.model eq_sense  adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1p fall_delay=1p)
.model eq_invert d_inverter(rise_delay=1p fall_delay=1p)
.model eq_hold   d_dff(ic=1 clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model eq_drive  dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* ---------------- phase loads ----------------
* Each phase carries one lane (benches/lane_load.sp, which the bench
* includes) and the pads of eqcheck.sp for the detector's and monitor's
* gates. The equaliser's own inputs load the phases unequally, which the
* trims must absorb like any other offset. ref_fb has the phases' pad.
.subckt gate_pad in vdd vss
Np  out  in  vdd vdd pmos_lvt nfin=3 l=20n
Nn  out  in  vss vss nmos_lvt nfin=3 l=20n
Cw  out  vss {0.15f*wire_scale}
.ends gate_pad
Npad0_p pad0 p0 vdd vdd pmos_lvt nfin=1 l=20n
Npad0_n pad0 p0 vss vss nmos_lvt nfin=1 l=20n
xg1 p1     vdd vss gate_pad
xg2 p2     vdd vss gate_pad
xg3 p3     vdd vss gate_pad
xg4 p4     vdd vss gate_pad
xg5 p5     vdd vss gate_pad
xg6 p6     vdd vss gate_pad
xg7 p7     vdd vss gate_pad
xgr ref_fb vdd vss gate_pad
xl0 p0 vdd vss lane_load
xl1 p1 vdd vss lane_load
xl2 p2 vdd vss lane_load
xl3 p3 vdd vss lane_load
xl4 p4 vdd vss lane_load
xl5 p5 vdd vss lane_load
xl6 p6 vdd vss lane_load
xl7 p7 vdd vss lane_load

* ---------------- wire load ----------------
Cw_pad0    pad0    vss {0.15f*wire_scale}
Cw_p0      p0      vss {0.15f*wire_scale}
Cw_p1      p1      vss {0.15f*wire_scale}
Cw_p2      p2      vss {0.15f*wire_scale}
Cw_p3      p3      vss {0.15f*wire_scale}
Cw_p4      p4      vss {0.15f*wire_scale}
Cw_p5      p5      vss {0.15f*wire_scale}
Cw_p6      p6      vss {0.15f*wire_scale}
Cw_p7      p7      vss {0.15f*wire_scale}
Cw_ref_fb  ref_fb  vss {0.15f*wire_scale}
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_clk_div clk_div vss {0.15f*wire_scale}
Cw_vctrl   vctrl   vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}
Cw_trim_r1 trim_r1 vss {0.15f*wire_scale}
Cw_trim_f1 trim_f1 vss {0.15f*wire_scale}
Cw_trim_r2 trim_r2 vss {0.15f*wire_scale}
Cw_trim_f2 trim_f2 vss {0.15f*wire_scale}
Cw_trim_r3 trim_r3 vss {0.15f*wire_scale}
Cw_trim_f3 trim_f3 vss {0.15f*wire_scale}
Cw_trim_r4 trim_r4 vss {0.15f*wire_scale}
Cw_trim_f4 trim_f4 vss {0.15f*wire_scale}

* ---------------- start ----------------
* The trims, the integrators' virtual grounds and the references start at
* their preset levels, and the plates at their working points, so that the
* preset shares no charge at the start.
.ic v(trim_r1)={vdd/2} v(trim_f1)={vdd/2} v(trim_r2)={vdd/2} v(trim_f2)={vdd/2}
.ic v(trim_r3)={vdd/2} v(trim_f3)={vdd/2} v(trim_r4)={vdd/2} v(trim_f4)={vdd/2}
.ic v(xeq.g_r1)=0.15 v(xeq.g_f1)=0.15 v(xeq.g_r2)=0.15 v(xeq.g_f2)=0.15
.ic v(xeq.g_r3)=0.15 v(xeq.g_f3)=0.15 v(xeq.g_r4)=0.15 v(xeq.g_f4)=0.15
.ic v(xeq.vref)=0.15 v(xeq.vrefb)=0.15 v(xeq.vmid)={vdd/2} v(xeq.vrefa)=0.2 v(xeq.xbus)=0.2 v(xeq.xsink.ng)=0.25
.ic v(xeq.xdvvc1.a_r)=0.2 v(xeq.xdvvc1.a_f)=0.2 v(xeq.xdvvc2.a_r)=0.2 v(xeq.xdvvc2.a_f)=0.2
.ic v(xeq.xdvvc3.a_r)=0.2 v(xeq.xdvvc3.a_f)=0.2 v(xeq.xdvvc4.a_r)=0.2 v(xeq.xdvvc4.a_f)=0.2
.ic v(xeq.xdvvc1.b_r)=0.15 v(xeq.xdvvc1.b_f)=0.15 v(xeq.xdvvc2.b_r)=0.15 v(xeq.xdvvc2.b_f)=0.15
.ic v(xeq.xdvvc3.b_r)=0.15 v(xeq.xdvvc3.b_f)=0.15 v(xeq.xdvvc4.b_r)=0.15 v(xeq.xdvvc4.b_f)=0.15

* The latches in ckin_buf and div4 have no DC solution, so the run starts
* from zero with uic, with the loop deck's options.
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-17
.options klu
.tran {tper/steps} {tstop} 0 {tper/steps} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ckp) v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4) v(eq_preset) v(eq_gear) v(xeq.sx) v(xeq.sr) v(xeq.phi1) v(xeq.h2r) v(xeq.xbus) v(clk_div)
run
wrdata equaliser.dat v(ckp) v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4) v(eq_preset) v(eq_gear) v(xeq.sx) v(xeq.sr) v(xeq.phi1) v(xeq.h2r) v(xeq.xbus) v(clk_div)
echo RXDLL_END
.endc
.end
