RXDLL closed loop on transistors
* ------------------------------------------------------------------
* loop.sp  Closed-loop lock run of the whole analog top level
* ------------------------------------------------------------------

* ---------------- supplies ----------------
* vdd_ip feeds the IP and the sampler loads, vdd_src the clock source alone
vdd_ip  vdd     0 {vdd}
vdd_src vdd_src 0 {vdd}
vss     vss     0 0

* ---------------- forwarded clock ----------------
* Ideal pulses with 20 ps edges into kit inverters and a 50 ohm source
* impedance, so that ckp and ckn arrive with real edges. ckp_in first rises
* at tlead, half a period unless the run starts from a saved state.
vckp_in ckp_in 0 pulse(0 {vdd} {tlead} 20p 20p {tper/2-20p} {tper})
vckn_in ckn_in 0 pulse({vdd} 0 {tlead} 20p 20p {tper/2-20p} {tper})
xdrvp   vss vdd_src ckp_in ckp_drv INVx2_ASAP7_75t_L
xdrvn   vss vdd_src ckn_in ckn_drv INVx2_ASAP7_75t_L
Rsrcp   ckp_drv ckp {50*res_spread}
Rsrcn   ckn_drv ckn {50*res_spread}
Cw_ckp  ckp     vss {0.15f*wire_scale}
Cw_ckn  ckn     vss {0.15f*wire_scale}

* ---------------- bias input ----------------
* 20 uA from the chip's bias block
ibias   vdd ibias_pin 20u

* ---------------- controls ----------------
* Band code and enables stand in for the logic. The line and detector are
* enabled together, and the ckp-clocked latch in ckin_buf picks the edge.
* The equaliser stays in its preset until teq, so the main loop's decay is
* its own and the trims are settled while it is measured.
vband0  band0 0 {vdd*band0}
vband1  band1 0 {vdd*band1}
vband2  band2 0 {vdd*band2}
ven     en      0 {vdd}
venline en_line 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
venloop en_loop 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
vpreset preset  0 0
veqen   eq_en   0 pwl(0 0 {teq} 0 {teq+20p} {vdd})
veqpre  eq_pre  0 pwl(0 {vdd} {teq} {vdd} {teq+20p} 0)

* ---------------- the IP ----------------
xdll ckp ckn ibias_pin p0 p1 p2 p3 p4 p5 p6 p7 clk_div
+ en en_line en_loop preset band0 band1 band2 eq_en eq_pre
+ early inwin harm below above vdd vss rxdll

* ---------------- phase distribution and lane samplers ----------------
* lane_load comes from benches/lane_load.sp, which the bench includes.
xl0 p0 vdd vss lane_load
xl1 p1 vdd vss lane_load
xl2 p2 vdd vss lane_load
xl3 p3 vdd vss lane_load
xl4 p4 vdd vss lane_load
xl5 p5 vdd vss lane_load
xl6 p6 vdd vss lane_load
xl7 p7 vdd vss lane_load
Cw_clk_div clk_div vss {0.15f*wire_scale}

* ---------------- start ----------------
* vctrl starts off its lock point, so the line begins with a phase error.
* The trims, the averagers' mid-range nodes and their held outputs start at
* the preset level, so the preset switches share no charge and release the
* trims at vdd/2.
.ic v(xdll.vctrl)={vctrl_start}
.ic v(xdll.trim_r1)={vdd/2} v(xdll.trim_f1)={vdd/2} v(xdll.trim_r2)={vdd/2} v(xdll.trim_f2)={vdd/2}
.ic v(xdll.trim_r3)={vdd/2} v(xdll.trim_f3)={vdd/2} v(xdll.trim_r4)={vdd/2} v(xdll.trim_f4)={vdd/2}
.ic v(xdll.xavg1.half)={vdd/2} v(xdll.xavg2.half)={vdd/2} v(xdll.xavg3.half)={vdd/2} v(xdll.xavg4.half)={vdd/2}
.ic v(xdll.xavg1.out_r)={vdd/2} v(xdll.xavg1.out_f)={vdd/2}
.ic v(xdll.xavg2.out_r)={vdd/2} v(xdll.xavg2.out_f)={vdd/2}
.ic v(xdll.xavg3.out_r)={vdd/2} v(xdll.xavg3.out_f)={vdd/2}
.ic v(xdll.xavg4.out_r)={vdd/2} v(xdll.xavg4.out_f)={vdd/2}
* The equaliser's clock generator starts parked (t and u low, no phase
* active but the reset), because from all-zero nodes it fires one update
* before its enable and moves trim_r1 about 60 mV off the preset.
.ic v(xdll.xeqclk.t)=0 v(xdll.xeqclk.tb)={vdd} v(xdll.xeqclk.u)=0 v(xdll.xeqclk.ub)={vdd}
.ic v(xdll.xeqclk.winb)={vdd} v(xdll.phi1)=0 v(xdll.phi2)=0 v(xdll.phi3)={vdd}
* The latches in ckin_buf and div4 have no DC solution, so the run starts
* from zero with uic. chgtol keeps trap from stalling at the pump's edges.
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-17
* KLU took 15 % off 20 cycles of this deck against the default solver. It
* breaks .noise, so it must stay out of the noise decks.
.options klu
.tran {tper/steps} {tstop} {tstart} {tper/steps} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata loop.dat v(ckp) v(ckn) v(xdll.ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(xdll.vctrl) i(vdd_ip) v(xdll.up) v(xdll.dn) v(xdll.trim_r1) v(xdll.trim_f1) v(xdll.trim_r4) v(xdll.trim_f4) v(early) v(inwin) v(harm) v(below) v(above) v(clk_div)
echo RXDLL_END
.endc
.end
