RXDLL delay line with vctrl and the trims held
* ------------------------------------------------------------------
* line.sp  Clock input, line and phase buffers with the loop opened
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip  vdd     0 {vdd}
vdd_src vdd_src 0 {vdd}
vss     vss     0 0

* ---------------- forwarded clock ----------------
* The loop deck's source: ideal pulses into kit inverters and 50 ohm
vckp_in ckp_in 0 pulse(0 {vdd} {tlead} 20p 20p {tper/2-20p} {tper})
vckn_in ckn_in 0 pulse({vdd} 0 {tlead} 20p 20p {tper/2-20p} {tper})
xdrvp   vss vdd_src ckp_in ckp_drv INVx2_ASAP7_75t_L
xdrvn   vss vdd_src ckn_in ckn_drv INVx2_ASAP7_75t_L
Rsrcp   ckp_drv ckp {50*res_spread}
Rsrcn   ckn_drv ckn {50*res_spread}
Cw_ckp  ckp     vss {0.15f*wire_scale}
Cw_ckn  ckn     vss {0.15f*wire_scale}

* ---------------- held controls ----------------
vctrl   vctrl   0 {vctrl}
vtrim   trim    0 {vdd/2}
vband0  band0   0 {vdd*band0}
vband1  band1   0 {vdd*band1}
vband2  band2   0 {vdd*band2}
venline en_line 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})

* ---------------- line ----------------
xline ckp ckn en_line ref_div p0 p1 p2 p3 p4 p5 p6 p7 ref_fb vctrl
+ trim trim trim trim trim trim trim trim band0 band1 band2 vdd vss rxdll_line

* ---------------- loads ----------------
* In the IP every phase and ref_fb carries 16 fins of gate load from the
* detector, the monitor, the dvvcs and the pads, and ref_div 8 from div4.
.subckt gate_pad in vdd vss
Np  out in vdd vdd pmos_lvt nfin=4 l=20n m=2
Nn  out in vss vss nmos_lvt nfin=4 l=20n m=2
Cw  out vss {0.15f*wire_scale}
.ends gate_pad
xg0 p0 vdd vss gate_pad
xg1 p1 vdd vss gate_pad
xg2 p2 vdd vss gate_pad
xg3 p3 vdd vss gate_pad
xg4 p4 vdd vss gate_pad
xg5 p5 vdd vss gate_pad
xg6 p6 vdd vss gate_pad
xg7 p7 vdd vss gate_pad
xgr ref_fb vdd vss gate_pad
Npd_p  divpad ref_div vdd vdd pmos_lvt nfin=4 l=20n
Npd_n  divpad ref_div vss vss nmos_lvt nfin=4 l=20n

* lane_load comes from benches/lane_load.sp, which the bench includes
xl0 p0 vdd vss lane_load
xl1 p1 vdd vss lane_load
xl2 p2 vdd vss lane_load
xl3 p3 vdd vss lane_load
xl4 p4 vdd vss lane_load
xl5 p5 vdd vss lane_load
xl6 p6 vdd vss lane_load
xl7 p7 vdd vss lane_load

Cw_p0     p0     vss {0.15f*wire_scale}
Cw_p1     p1     vss {0.15f*wire_scale}
Cw_p2     p2     vss {0.15f*wire_scale}
Cw_p3     p3     vss {0.15f*wire_scale}
Cw_p4     p4     vss {0.15f*wire_scale}
Cw_p5     p5     vss {0.15f*wire_scale}
Cw_p6     p6     vss {0.15f*wire_scale}
Cw_p7     p7     vss {0.15f*wire_scale}
Cw_ref_fb ref_fb vss {0.15f*wire_scale}
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_divpad divpad vss {0.15f*wire_scale}
Cw_vctrl  vctrl  vss {0.15f*wire_scale}
Cw_trim   trim   vss {0.15f*wire_scale}

* The latches in ckin_buf have no DC solution, so the run starts from zero.
* Trap stalled on the pin driver's inner node at ff and at tt with the edge
* replicas in the line, and gear gave the same intervals within 0.03 ps.
.option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-17
.tran {tper/steps} {tstop} 0 {tper/steps} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ckp) v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
run
wrdata line.dat v(ckp) v(ref_fb) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7)
echo RXDLL_END
.endc
.end
