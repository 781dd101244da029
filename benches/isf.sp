RXDLL delay line impulse sensitivity
* ------------------------------------------------------------------
* isf.sp  Delay line at its lock point, with charge kicks
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip  vdd     0 {vdd}
vdd_src vdd_src 0 {vdd}
vss     vss     0 0

* ---------------- forwarded clock ----------------
* Ideal pulses with 20 ps edges into kit inverters and a 50 ohm source
* impedance, as in the loop deck.
vckp_in ckp_in 0 pulse(0 {vdd} {tper/2} 20p 20p {tper/2-20p} {tper})
vckn_in ckn_in 0 pulse({vdd} 0 {tper/2} 20p 20p {tper/2-20p} {tper})
xdrvp   vss vdd_src ckp_in ckp_drv INVx2_ASAP7_75t_L
xdrvn   vss vdd_src ckn_in ckn_drv INVx2_ASAP7_75t_L
Rsrcp   ckp_drv ckp {50*res_spread}
Rsrcn   ckn_drv ckn {50*res_spread}

* ---------------- controls ----------------
vvctrl  vctrl   0 {vctrl_lock}
vtrim   trim    0 {vdd/2}
vband0  band0   0 {vdd*band0}
vband1  band1   0 {vdd*band1}
vband2  band2   0 {vdd*band2}
ven     en_line 0 {vdd}

* ---------------- input buffer ----------------
* ref_div drives only its wire here, because the divider does not load the line.
xin   ckp ckn en_line ref_p ref_n ref_pd ref_div vdd vss ckin_buf

* ---------------- edge replicas ----------------
xs6   ref_p ref_n s6p s6n trim  trim trim band0 band1 band2 vdd vss vcdl_stage
xs0   s6p   s6n   s0p s0n vctrl trim trim band0 band1 band2 vdd vss vcdl_stage
xdm4p0 s0p    dm0p   vdd vss phase_buffer
xpbd   ref_pd dmpd   vdd vss phase_buffer
xpbr   s0n    ref_fb vdd vss phase_buffer

* ---------------- delay line ----------------
xs1   s0p   s0n   s1p s1n vctrl trim trim band0 band1 band2 vdd vss vcdl_stage
xs2   s1p   s1n   s2p s2n vctrl trim trim band0 band1 band2 vdd vss vcdl_stage
xs3   s2p   s2n   s3p s3n vctrl trim trim band0 band1 band2 vdd vss vcdl_stage
xs4   s3p   s3n   s4p s4n vctrl trim trim band0 band1 band2 vdd vss vcdl_stage
xs5   s4p   s4n   s5p s5n trim  trim trim band0 band1 band2 vdd vss vcdl_stage
xdm4p1 s5p dm4p1 vdd vss phase_buffer
xdm4n1 s5n dm4n1 vdd vss phase_buffer

* ---------------- phase buffers ----------------
xpb0  s4n p0 vdd vss phase_buffer
xpb1  s1p p1 vdd vss phase_buffer
xpb2  s2p p2 vdd vss phase_buffer
xpb3  s3p p3 vdd vss phase_buffer
xpb4  s4p p4 vdd vss phase_buffer
xpb5  s1n p5 vdd vss phase_buffer
xpb6  s2n p6 vdd vss phase_buffer
xpb7  s3n p7 vdd vss phase_buffer

* ---------------- distribution wire ----------------
* The phase buffers isolate the line from the lanes, so each carries its
* wire alone and the samplers are left out.
.subckt isf_wire p vss
C1   p    vss {5f*wire_scale*cap_spread}
R1   p    far {100*wire_scale*res_spread}
C2   far  vss {5f*wire_scale*cap_spread}
.ends isf_wire
xw0 p0 vss isf_wire
xw1 p1 vss isf_wire
xw2 p2 vss isf_wire
xw3 p3 vss isf_wire
xw4 p4 vss isf_wire
xw5 p5 vss isf_wire
xw6 p6 vss isf_wire
xw7 p7 vss isf_wire
xwr ref_fb vss isf_wire

* ---------------- wire load ----------------
Cw_ckp_drv ckp_drv vss {0.15f*wire_scale}
Cw_ckn_drv ckn_drv vss {0.15f*wire_scale}
Cw_ckp     ckp     vss {0.15f*wire_scale}
Cw_ckn     ckn     vss {0.15f*wire_scale}
Cw_ref_p   ref_p   vss {0.15f*wire_scale}
Cw_ref_n   ref_n   vss {0.15f*wire_scale}
Cw_ref_pd  ref_pd  vss {0.15f*wire_scale}
Cw_ref_div ref_div vss {0.15f*wire_scale}
Cw_s6p     s6p     vss {0.15f*wire_scale}
Cw_s6n     s6n     vss {0.15f*wire_scale}
Cw_s0p     s0p     vss {0.15f*wire_scale}
Cw_s0n     s0n     vss {0.15f*wire_scale}
Cw_dm0p    dm0p    vss {0.15f*wire_scale}
Cd_dm0p   dm0p  vss {5f*wire_scale*cap_spread}
Cw_dmpd    dmpd    vss {0.15f*wire_scale}
Cd_dmpd   dmpd  vss {5f*wire_scale*cap_spread}
Cw_s5p     s5p     vss {0.15f*wire_scale}
Cw_s5n     s5n     vss {0.15f*wire_scale}
Cw_s1p     s1p     vss {0.15f*wire_scale}
Cw_s1n     s1n     vss {0.15f*wire_scale}
Cw_s2p     s2p     vss {0.15f*wire_scale}
Cw_s2n     s2n     vss {0.15f*wire_scale}
Cw_s3p     s3p     vss {0.15f*wire_scale}
Cw_s3n     s3n     vss {0.15f*wire_scale}
Cw_s4p     s4p     vss {0.15f*wire_scale}
Cw_s4n     s4n     vss {0.15f*wire_scale}
Cw_dm4p1   dm4p1   vss {0.15f*wire_scale}
Cd_dm4p1   dm4p1  vss {5f*wire_scale*cap_spread}
Cw_dm4n1   dm4n1   vss {0.15f*wire_scale}
Cd_dm4n1   dm4n1  vss {5f*wire_scale*cap_spread}

* ---------------- charge kicks ----------------
.include isf_kicks.sp

* The latches in ckin_buf have no DC solution, so the run starts
* from zero with uic.
.option method=trap chgtol=1e-17
.tran {tper/steps} {tstop} 0 {tper/steps} uic

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
run
wrdata isf.dat v(ckp) v(ckn) v(s2p) v(p0) v(p4)
echo RXDLL_END
.endc
.end
