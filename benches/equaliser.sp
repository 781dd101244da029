RXDLL equaliser settling with vctrl held
* ------------------------------------------------------------------
* equaliser.sp  Line, phase buffers and equaliser from mid-range trims
* ------------------------------------------------------------------

* ---------------- supplies and bias ----------------
vdd_ip  vdd     0 {vdd}
vdd_src vdd_src 0 {vdd}
vss     vss     0 0
ieq_src vdd     ieq 5u
Nieq    ieq     ieq vss vss nmos_lvt nfin=2 l=40n

* ---------------- forwarded clock ----------------
* The loop deck's source with ckp high for duty of the period. The drivers
* invert, so ckp_in is high for the rest of it.
vckp_in ckp_in 0 pulse(0 {vdd} {tlead} 20p 20p {(1-duty)*tper-20p} {tper})
vckn_in ckn_in 0 pulse({vdd} 0 {tlead} 20p 20p {(1-duty)*tper-20p} {tper})
xdrvp   vss vdd_src ckp_in ckp_drv INVx2_ASAP7_75t_L
xdrvn   vss vdd_src ckn_in ckn_drv INVx2_ASAP7_75t_L
Rsrcp   ckp_drv ckp {50*res_spread}
Rsrcn   ckn_drv ckn {50*res_spread}
Cw_ckp  ckp     vss {0.15f*wire_scale}
Cw_ckn  ckn     vss {0.15f*wire_scale}

* ---------------- controls ----------------
* vctrl is held at the lock point that the bench finds first. The gear and
* the preset end right after a transfer, at times the bench chooses.
vctrl   vctrl     0 {vctrl}
vband0  band0     0 {vdd*band0}
vband1  band1     0 {vdd*band1}
vband2  band2     0 {vdd*band2}
venline en_line   0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
veqen   eq_en     0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
vgear   eq_gear   0 pwl(0 {vdd} {tgear} {vdd} {tgear+20p} 0)
vpreset eq_preset 0 pwl(0 {vdd} {trelease} {vdd} {trelease+20p} 0)

* ---------------- line, divider and equaliser ----------------
xline ckp ckn en_line ref_div p0 p1 p2 p3 p4 p5 p6 p7 ref_fb vctrl
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 band0 band1 band2 vdd vss rxdll_line
xdiv  ref_div clk_div vdd vss div4
xeq   p0 p1 p2 p3 p4 p5 p6 p7 clk_div eq_en eq_gear eq_preset ieq
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 vdd vss rxdll_eq

* ---------------- stage offset ----------------
* 1 fF on stage 2's positive output delays P2 and P4 rising and P7 rising
* by a few picoseconds against the other edges.
Coffset xline.s2p vss {offset_cap*cap_spread}

* ---------------- phase loads ----------------
* The gate load of the detector, the monitor and the padding as in the
* block check (2 fins on P0, 6 on the others), and one lane on each phase.
.subckt gate_pad in vdd vss
Np  out  in  vdd vdd pmos_lvt nfin=3 l=20n
Nn  out  in  vss vss nmos_lvt nfin=3 l=20n
Cw  out  vss {0.15f*wire_scale}
.ends gate_pad
Npad0_p   pad0 p0 vdd vdd pmos_lvt nfin=1 l=20n
Npad0_n   pad0 p0 vss vss nmos_lvt nfin=1 l=20n
xg1  p1  vdd vss gate_pad
xg2  p2  vdd vss gate_pad
xg3  p3  vdd vss gate_pad
xg4  p4  vdd vss gate_pad
xg5  p5  vdd vss gate_pad
xg6  p6  vdd vss gate_pad
xg7  p7  vdd vss gate_pad

* lane_load comes from benches/lane_load.sp, which the bench includes
xl0 p0 vdd vss lane_load
xl1 p1 vdd vss lane_load
xl2 p2 vdd vss lane_load
xl3 p3 vdd vss lane_load
xl4 p4 vdd vss lane_load
xl5 p5 vdd vss lane_load
xl6 p6 vdd vss lane_load
xl7 p7 vdd vss lane_load

* ref_fb carries P4's gate load, the pad above and the equaliser's inputs
* on P4 (refpad_fins of each type, which the bench counts from the
* netlist), so that a zero detector error puts P4 half a period after the
* reference.
xgr     ref_fb vdd vss gate_pad
Npadr_p padr ref_fb vdd vdd pmos_lvt nfin={refpad_fins} l=20n
Npadr_n padr ref_fb vss vss nmos_lvt nfin={refpad_fins} l=20n

* ---------------- wire load ----------------
Cw_p0      p0      vss {0.15f*wire_scale}
Cw_p1      p1      vss {0.15f*wire_scale}
Cw_p2      p2      vss {0.15f*wire_scale}
Cw_p3      p3      vss {0.15f*wire_scale}
Cw_p4      p4      vss {0.15f*wire_scale}
Cw_p5      p5      vss {0.15f*wire_scale}
Cw_p6      p6      vss {0.15f*wire_scale}
Cw_p7      p7      vss {0.15f*wire_scale}
Cw_pad0    pad0    vss {0.15f*wire_scale}
Cw_padr    padr    vss {0.15f*wire_scale}
Cw_ref_fb  ref_fb  vss {0.15f*wire_scale}
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_clk_div clk_div vss {0.15f*wire_scale}
Cw_ieq     ieq     vss {0.15f*wire_scale}
Cw_vctrl   vctrl   vss {0.15f*wire_scale}
Cw_trim_r1 trim_r1 vss {0.15f*wire_scale}
Cw_trim_f1 trim_f1 vss {0.15f*wire_scale}
Cw_trim_r2 trim_r2 vss {0.15f*wire_scale}
Cw_trim_f2 trim_f2 vss {0.15f*wire_scale}
Cw_trim_r3 trim_r3 vss {0.15f*wire_scale}
Cw_trim_f3 trim_f3 vss {0.15f*wire_scale}
Cw_trim_r4 trim_r4 vss {0.15f*wire_scale}
Cw_trim_f4 trim_f4 vss {0.15f*wire_scale}

* ---------------- start ----------------
* The trims and their virtual grounds start at the preset level, so the
* preset shares no charge with Ct. The references start at their divider
* levels, because vrefb (5 pF on 10 kohm) would take a hundred periods.
.ic v(trim_r1)={vdd/2} v(trim_f1)={vdd/2} v(trim_r2)={vdd/2} v(trim_f2)={vdd/2}
.ic v(trim_r3)={vdd/2} v(trim_f3)={vdd/2} v(trim_r4)={vdd/2} v(trim_f4)={vdd/2}
.ic v(xeq.g_r1)={vdd/2} v(xeq.g_f1)={vdd/2} v(xeq.g_r2)={vdd/2} v(xeq.g_f2)={vdd/2}
.ic v(xeq.g_r3)={vdd/2} v(xeq.g_f3)={vdd/2} v(xeq.g_r4)={vdd/2} v(xeq.g_f4)={vdd/2}
.ic v(xeq.vref)={vdd/2} v(xeq.vrefb)={vdd/2} v(xeq.vrefa)={vdd*2/7} v(xeq.xbus)={vdd*2/7}
* The clock generator starts parked. From all-zero nodes phi1 and h2r come
* up high, the window latches catch a part of phi1 and two channels lose
* about two slots of charge before the first transfer.
.ic v(xeq.xeqclk.winb)={vdd} v(xeq.phi1)=0 v(xeq.xeqclk.h2rb)={vdd} v(xeq.h2r)=0
.ic v(xeq.xdvvc1.en_r)=0 v(xeq.xdvvc1.en_f)=0 v(xeq.xdvvc2.en_r)=0 v(xeq.xdvvc2.en_f)=0
.ic v(xeq.xdvvc3.en_r)=0 v(xeq.xdvvc3.en_f)=0 v(xeq.xdvvc4.en_r)=0 v(xeq.xdvvc4.en_f)=0

* The latches in ckin_buf, div4 and eq_clockgen have no DC solution, so the
* run starts from zero with uic.
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-17
.options klu
.tran {tper/steps} {tstop} {tstart} {tper/steps} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xeq.sx) v(xeq.phi1) v(xeq.h2r) v(xeq.xbus) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4)
run
wrdata equaliser.dat v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xeq.sx) v(xeq.phi1) v(xeq.h2r) v(xeq.xbus) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4)
echo RXDLL_END
.endc
.end
