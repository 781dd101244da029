tune: delay line tuning curves over every band
* ------------------------------------------------------------
* tune.sp  Delay line tuning over bands and vctrl
* ------------------------------------------------------------

* ================= supplies and stimulus =================
Vsup   vdd  0  {vdd}
Vtf    trim_f  0  {vdd/2}
Vtr    trim_r  0  {vdd/2}
Vt0    trim0   0  {vdd/2}
.include tune_stimulus.sp

* ================= clock entry =================
Rckp   ckp_src  ckp  {100*res_spread}
Rckn   ckn_src  ckn  {100*res_spread}
Cw_ckp ckp  0 {0.15f*wire_scale}
Cw_ckn ckn  0 {0.15f*wire_scale}
Xdrv_p ckp  in_p  vdd 0 phase_buffer
Xdrv_n ckn  in_n  vdd 0 phase_buffer

* ================= edge replicas =================
* as in the IP, two replica stages shape the first stage's input
X6  in_p in_n r6_p r6_n trim0 trim0 trim0 band0 band1 band2 vdd 0 vcdl_stage
X0  r6_p r6_n s0_p s0_n vctrl trim0 trim0 band0 band1 band2 vdd 0 vcdl_stage
Xdm0n s0_n dm0n vdd 0 phase_buffer

* ================= delay line =================
* only the first stage takes the swept trim
X1  s0_p s0_n s1_p s1_n vctrl trim_r1 trim_f band0 band1 band2 vdd 0 vcdl_stage
X2  s1_p s1_n s2_p s2_n vctrl trim_r trim_f band0 band1 band2 vdd 0 vcdl_stage
X3  s2_p s2_n s3_p s3_n vctrl trim_r trim_f band0 band1 band2 vdd 0 vcdl_stage
X4  s3_p s3_n s4_p s4_n vctrl trim_r trim_f band0 band1 band2 vdd 0 vcdl_stage

Cw_in_p  in_p  0 {0.15f*wire_scale}
Cw_in_n  in_n  0 {0.15f*wire_scale}
Cw_r6_p  r6_p  0 {0.15f*wire_scale}
Cw_r6_n  r6_n  0 {0.15f*wire_scale}
Cw_s0_p  s0_p  0 {0.15f*wire_scale}
Cw_s0_n  s0_n  0 {0.15f*wire_scale}
Cw_dm0n  dm0n  0 {0.15f*wire_scale}
Cd_dm0n   dm0n  0 {5f*wire_scale*cap_spread}
Cw_s1_p  s1_p  0 {0.15f*wire_scale}
Cw_s1_n  s1_n  0 {0.15f*wire_scale}
Cw_s2_p  s2_p  0 {0.15f*wire_scale}
Cw_s2_n  s2_n  0 {0.15f*wire_scale}
Cw_s3_p  s3_p  0 {0.15f*wire_scale}
Cw_s3_n  s3_n  0 {0.15f*wire_scale}
Cw_s4_p  s4_p  0 {0.15f*wire_scale}
Cw_s4_n  s4_n  0 {0.15f*wire_scale}

* ================= stage 4 load =================
* a fifth stage with one buffer input a side, as in the IP
X5  s4_p s4_n s5_p s5_n trim0 trim0 trim0 band0 band1 band2 vdd 0 vcdl_stage
Xdm4p1 s5_p  dm4p1 vdd 0 phase_buffer
Xdm4n1 s5_n  dm4n1 vdd 0 phase_buffer
Cw_s5_p  s5_p  0 {0.15f*wire_scale}
Cw_s5_n  s5_n  0 {0.15f*wire_scale}
Cw_dm4p1 dm4p1 0 {0.15f*wire_scale}
Cd_dm4p1   dm4p1  0 {5f*wire_scale*cap_spread}
Cw_dm4n1 dm4n1 0 {0.15f*wire_scale}
Cd_dm4n1   dm4n1  0 {5f*wire_scale*cap_spread}

* ================= phase buffers =================
* pref is a replica of the P4 path on the line input, as the detector sees it
Xbref  s0_p  pref  vdd 0 phase_buffer
Xb0    s4_n  p0    vdd 0 phase_buffer
Xb1    s1_p  p1    vdd 0 phase_buffer
Xb2    s2_p  p2    vdd 0 phase_buffer
Xb3    s3_p  p3    vdd 0 phase_buffer
Xb4    s4_p  p4    vdd 0 phase_buffer
Xb5    s1_n  p5    vdd 0 phase_buffer
Xb6    s2_n  p6    vdd 0 phase_buffer
Xb7    s3_n  p7    vdd 0 phase_buffer

* ================= distribution wire and samplers =================
.subckt tune_tap ck vdd vss
Cnear  ck   vss {5f*wire_scale*cap_spread}
Rwire  ck   far {100*wire_scale*res_spread}
Cfar   far  vss {5f*wire_scale*cap_spread}
Xs     far  vdd vss sampler_load
.ends tune_tap

Xtref  pref  vdd 0 tune_tap
Xt0    p0    vdd 0 tune_tap
Xt1    p1    vdd 0 tune_tap
Xt2    p2    vdd 0 tune_tap
Xt3    p3    vdd 0 tune_tap
Xt4    p4    vdd 0 tune_tap
Xt5    p5    vdd 0 tune_tap
Xt6    p6    vdd 0 tune_tap
Xt7    p7    vdd 0 tune_tap

* The default charge tolerance stalled the time step on ckp at ff and -40 C
* once stage 4 carried its dummy buffers, and so did ckp without its wire load.
.options method=gear chgtol=1e-17

.control
set wr_singlescale
set wr_vecnames
save v(pref) v(p4) v(xt4.far)
run
wrdata tune_wave.dat v(pref) v(p4) v(xt4.far)
echo RXDLL_END
.endc
.end
