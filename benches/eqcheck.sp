RXDLL equaliser block check
* ------------------------------------------------------------------
* eqcheck.sp  Equaliser block check, one interval 5 ps long
* ------------------------------------------------------------------
.param tref   = 500p
.param tdiv   = 2n
.param skew   = 5p
.param tedge  = 20p
.param tpre   = 4n
.param tstop  = 26.4n
.param cmstep = 0
.param dstep  = 0
.param preset_on = 1

* ------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------
Vsup      vdd  0   {vdd}
Vgnd      vss  0   0
Ieq       vdd  ieq 5u
Nbias     ieq  ieq vss vss nmos_lvt nfin=2 l=40n

* ------------------------------------------------------------
* Stimulus buffer
* ------------------------------------------------------------
.subckt bench_buffer in out vdd vss
Nb1_p     mid  in   vdd vdd pmos_lvt nfin=2 l=20n
Nb1_n     mid  in   vss vss nmos_lvt nfin=2 l=20n
Nb2_p     out  mid  vdd vdd pmos_lvt nfin=4 l=20n
Nb2_n     out  mid  vss vss nmos_lvt nfin=4 l=20n
Cw_mid    mid  vss  {0.15f*wire_scale}
.ends bench_buffer

* ------------------------------------------------------------
* Eight phases, P2 rising (and P6 falling) late by skew
* ------------------------------------------------------------
Vs0  s0  0  pulse(0 {vdd} {0*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs1  s1  0  pulse(0 {vdd} {1*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs2  s2  0  pulse(0 {vdd} {2*tref/8+skew}   {tedge} {tedge} {tref/2-tedge-skew} {tref})
Vs3  s3  0  pulse(0 {vdd} {3*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs4  s4  0  pulse(0 {vdd} {4*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs5  s5  0  pulse(0 {vdd} {5*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs6  s6  0  pulse(0 {vdd} {6*tref/8}        {tedge} {tedge} {tref/2-tedge+skew} {tref})
Vs7  s7  0  pulse(0 {vdd} {7*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})

* The bench buffers stand in for the stage outputs, and each phase is driven
* by the IP's phase buffer into the IP's loads: the gate load of the detector,
* the monitor and the padding (2 fins on P0, 6 on the others, which with the
* dvvc and eq_clockgen inputs make the 16 fins of every phase in the IP) and
* the lane load of the loop bench.
Xb0  s0  t0  vdd vss bench_buffer
Xb1  s1  t1  vdd vss bench_buffer
Xb2  s2  t2  vdd vss bench_buffer
Xb3  s3  t3  vdd vss bench_buffer
Xb4  s4  t4  vdd vss bench_buffer
Xb5  s5  t5  vdd vss bench_buffer
Xb6  s6  t6  vdd vss bench_buffer
Xb7  s7  t7  vdd vss bench_buffer
Xpb0 t0  p0  vdd vss phase_buffer
Xpb1 t1  p1  vdd vss phase_buffer
Xpb2 t2  p2  vdd vss phase_buffer
Xpb3 t3  p3  vdd vss phase_buffer
Xpb4 t4  p4  vdd vss phase_buffer
Xpb5 t5  p5  vdd vss phase_buffer
Xpb6 t6  p6  vdd vss phase_buffer
Xpb7 t7  p7  vdd vss phase_buffer

.subckt gate_pad in vdd vss
Np  out  in  vdd vdd pmos_lvt nfin=3 l=20n
Nn  out  in  vss vss nmos_lvt nfin=3 l=20n
Cw  out  vss {0.15f*wire_scale}
.ends gate_pad
Npad0_p   pad0 p0 vdd vdd pmos_lvt nfin=1 l=20n
Npad0_n   pad0 p0 vss vss nmos_lvt nfin=1 l=20n
Xg1  p1  vdd vss gate_pad
Xg2  p2  vdd vss gate_pad
Xg3  p3  vdd vss gate_pad
Xg4  p4  vdd vss gate_pad
Xg5  p5  vdd vss gate_pad
Xg6  p6  vdd vss gate_pad
Xg7  p7  vdd vss gate_pad

* lane_load comes from benches/lane_load.sp, which the bench includes.
Xl0 p0 vdd vss lane_load
Xl1 p1 vdd vss lane_load
Xl2 p2 vdd vss lane_load
Xl3 p3 vdd vss lane_load
Xl4 p4 vdd vss lane_load
Xl5 p5 vdd vss lane_load
Xl6 p6 vdd vss lane_load
Xl7 p7 vdd vss lane_load
Cw_pad0   pad0 vss {0.15f*wire_scale}

* ------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------
* clk_div from a real driver, as div4's output stage would give it
Vdiv      div_src 0  pulse(0 {vdd} 1.03n {tedge} {tedge} {tdiv/2-tedge} {tdiv})
Xbdiv     div_src clk_div vdd vss bench_buffer
Ven       en      0  {vdd}
Vpre      preset  0  pwl(0 {vdd*preset_on} {tpre} {vdd*preset_on} {tpre+tedge} 0)

* ------------------------------------------------------------
* Equaliser
* ------------------------------------------------------------
Xclk  clk_div p0 en phi1 phi2 phi3 vdd vss eq_clockgen

Xdvvc1 p4 p1 p0 p5 phi1 phi2 phi3 ieq ichg mean q_r1 q_f1 vdd vss dvvc
Xavg1  q_r1 q_f1 mean phi2 en preset ieq trim_r1 trim_f1 vdd vss averager
Xdvvc2 p5 p2 p1 p6 phi1 phi2 phi3 ieq ichg mean q_r2 q_f2 vdd vss dvvc
Xavg2  q_r2 q_f2 mean phi2 en preset ieq trim_r2 trim_f2 vdd vss averager
Xdvvc3 p6 p3 p2 p7 phi1 phi2 phi3 ieq ichg mean q_r3 q_f3 vdd vss dvvc
Xavg3  q_r3 q_f3 mean phi2 en preset ieq trim_r3 trim_f3 vdd vss averager
Xdvvc4 p7 p4 p3 p0 phi1 phi2 phi3 ieq ichg mean q_r4 q_f4 vdd vss dvvc
Xavg4  q_r4 q_f4 mean phi2 en preset ieq trim_r4 trim_f4 vdd vss averager

* shared wiring
Cw_ichg   ichg  vss {0.6f*wire_scale}
Cw_mean   mean  vss {0.6f*wire_scale}
Cw_phi1   phi1  vss {0.6f*wire_scale}
Cw_phi2   phi2  vss {0.6f*wire_scale}
Cw_phi3   phi3  vss {0.6f*wire_scale}
Cw_clk_div clk_div vss {0.15f*wire_scale}

.ic v(trim_r1)={vdd/2+cmstep+dstep} v(trim_f1)={vdd/2+cmstep-dstep} v(trim_r2)={vdd/2+cmstep} v(trim_f2)={vdd/2+cmstep}
.ic v(trim_r3)={vdd/2+cmstep} v(trim_f3)={vdd/2+cmstep} v(trim_r4)={vdd/2+cmstep} v(trim_f4)={vdd/2+cmstep}
* the averagers' outputs start at their trims, so that the first update
* shares no charge with them
.ic v(xavg1.out_r)={vdd/2+cmstep+dstep} v(xavg1.out_f)={vdd/2+cmstep-dstep}
.ic v(xavg2.out_r)={vdd/2+cmstep} v(xavg2.out_f)={vdd/2+cmstep} v(xavg3.out_r)={vdd/2+cmstep} v(xavg3.out_f)={vdd/2+cmstep}
.ic v(xavg4.out_r)={vdd/2+cmstep} v(xavg4.out_f)={vdd/2+cmstep}
* the mid-range dividers start charged, because uic would start them at zero
.ic v(xavg1.half)={vdd/2} v(xavg2.half)={vdd/2} v(xavg3.half)={vdd/2} v(xavg4.half)={vdd/2}

* A 2 ps step cap: with 4 ps the start from uic failed at ff_0p735v_m40c_rc115
* (time step too small on ieq at 96 ps) once the phases drove the IP's loads.
.options method=trap
.tran 1p {tstop} 0 2p uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata eqcheck.dat v(phi1) v(phi2) v(phi3) v(mean) v(q_r2) v(q_r3) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4)
echo RXDLL_END
.endc
.end
