RXDLL phase monitor with the p4 offset stepped each cycle
* ------------------------------------------------------------------
* monitor_offset.sp  Thresholds of early and inwin over p4 offsets
* ------------------------------------------------------------------

* ---------------- supplies ----------------
vdd_ip   vdd    0      {vdd}
vss      vss    0      0

* ---------------- clocks ----------------
* vref_src, vp4_src and vp1_src to vp3_src come from the generated stimulus
* file. ref and p4 reach the monitor through phase buffers into a lane's
* load, as ref_fb and p4 do in the IP.
xdrvref  ref_src  ref  vdd  vss  phase_buffer
xdrvp4   p4_src   p4   vdd  vss  phase_buffer
xlref    ref      vdd  vss  lane_load
xlp4     p4       vdd  vss  lane_load
xdrvp1   p1_src   p1   vdd  vss  phase_buffer
xdrvp2   p2_src   p2   vdd  vss  phase_buffer
xdrvp3   p3_src   p3   vdd  vss  phase_buffer

* ---------------- monitor ----------------
xmon     ref  p1  p2  p3  p4  early  inwin  harm  vdd  vss  phase_monitor

Cw_ref_src ref_src vss {0.15f*wire_scale}
Cw_p4_src  p4_src  vss {0.15f*wire_scale}
Cw_ref     ref     vss {0.15f*wire_scale}
Cw_p4      p4      vss {0.15f*wire_scale}
Cw_p1      p1      vss {0.15f*wire_scale}
Cw_p2      p2      vss {0.15f*wire_scale}
Cw_p3      p3      vss {0.15f*wire_scale}
Cload_early  early  vss  {1f*cap_spread}
Cload_inwin  inwin  vss  {1f*cap_spread}
Cload_harm   harm   vss  {1f*cap_spread}

* ---------------- analysis ----------------
* The latches have no operating point, so the run starts from zero.
.option method=trap chgtol=1e-17
.tran 1p {tstop} 0 {tmax} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(ref) v(p4) v(early) v(inwin) v(harm)
run
wrdata monitor_offset.dat v(ref) v(p4) v(early) v(inwin) v(harm)
echo RXDLL_END
.endc
.end
