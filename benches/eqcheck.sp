RXDLL equaliser open-loop check
* ------------------------------------------------------------------
* eqcheck.sp  Open-loop equaliser check, P2 rising edge moved by skew
* ------------------------------------------------------------------
.param tref    = 500p
.param tdiv    = 2n
.param skew    = 0
.param tedge   = 20p
.param tstop   = 64n
.param gear    = 0
.param cmstep  = 0
.param dstep   = 0
.param tmax    = 4p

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
* Eight phases, P2 rising moved by skew
* ------------------------------------------------------------
* P2 keeps its falling edge, so only the two intervals that meet at P2
* rising change.
Vs0  s0  0  pulse(0 {vdd} {0*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs1  s1  0  pulse(0 {vdd} {1*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs2  s2  0  pulse(0 {vdd} {2*tref/8+skew}   {tedge} {tedge} {tref/2-tedge-skew} {tref})
Vs3  s3  0  pulse(0 {vdd} {3*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs4  s4  0  pulse(0 {vdd} {4*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs5  s5  0  pulse(0 {vdd} {5*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs6  s6  0  pulse(0 {vdd} {6*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})
Vs7  s7  0  pulse(0 {vdd} {7*tref/8}        {tedge} {tedge} {tref/2-tedge}      {tref})

* The bench buffers stand in for the stage outputs, and each phase is driven
* by the IP's phase buffer into a lane load.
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

* lane_load comes from benches/lane_load.sp, which the bench includes.
Xl0 p0 vdd vss lane_load
Xl1 p1 vdd vss lane_load
Xl2 p2 vdd vss lane_load
Xl3 p3 vdd vss lane_load
Xl4 p4 vdd vss lane_load
Xl5 p5 vdd vss lane_load
Xl6 p6 vdd vss lane_load
Xl7 p7 vdd vss lane_load

* ------------------------------------------------------------
* Phase pads
* ------------------------------------------------------------
* The equaliser loads its phases unequally (the counter clocks on P2, the
* slot window on P4), so eqcheck.py pads every lighter phase up to the
* heaviest from the netlist and places the pad cards here.
*PADS

* ------------------------------------------------------------
* Clocks and controls
* ------------------------------------------------------------
* clk_div from a real driver, as div4's output stage would give it
Vdiv      div_src 0  pulse(0 {vdd} 1.03n {tedge} {tedge} {tdiv/2-tedge} {tdiv})
Xbdiv     div_src clk_div vdd vss bench_buffer
Ven       eq_en     0  {vdd}
Vgear     eq_gear   0  {vdd*gear}
Vpre      eq_preset 0  0

* ------------------------------------------------------------
* Equaliser
* ------------------------------------------------------------
Xeq p0 p1 p2 p3 p4 p5 p6 p7 clk_div eq_en eq_gear eq_preset ieq
+ trim_r1 trim_f1 trim_r2 trim_f2 trim_r3 trim_f3 trim_r4 trim_f4 vdd vss rxdll_eq

Cw_clk_div clk_div vss {0.15f*wire_scale}
Cw_trim_r1 trim_r1 vss {0.15f*wire_scale}
Cw_trim_f1 trim_f1 vss {0.15f*wire_scale}
Cw_trim_r2 trim_r2 vss {0.15f*wire_scale}
Cw_trim_f2 trim_f2 vss {0.15f*wire_scale}
Cw_trim_r3 trim_r3 vss {0.15f*wire_scale}
Cw_trim_f3 trim_f3 vss {0.15f*wire_scale}
Cw_trim_r4 trim_r4 vss {0.15f*wire_scale}
Cw_trim_f4 trim_f4 vss {0.15f*wire_scale}

* ------------------------------------------------------------
* Start state
* ------------------------------------------------------------
* The preset stays low, because it would pull every trim to its own
* integrator's input and wipe the stepped start of trim_r1 and trim_f1.
* The trims and their integrator inputs start together, so no charge is
* put on Ct at the start.
.ic v(trim_r1)={vdd/2+cmstep+dstep} v(trim_f1)={vdd/2+cmstep-dstep}
.ic v(trim_r2)={vdd/2+cmstep} v(trim_f2)={vdd/2+cmstep} v(trim_r3)={vdd/2+cmstep} v(trim_f3)={vdd/2+cmstep}
.ic v(trim_r4)={vdd/2+cmstep} v(trim_f4)={vdd/2+cmstep}
.ic v(xeq.g_r1)=0.15 v(xeq.g_f1)=0.15 v(xeq.g_r2)=0.15 v(xeq.g_f2)=0.15
.ic v(xeq.g_r3)=0.15 v(xeq.g_f3)=0.15 v(xeq.g_r4)=0.15 v(xeq.g_f4)=0.15
* uic would start the reference dividers and the island at zero. From zero,
* ieq stopped the start of some seeds on a too-small time step.
.ic v(xeq.vref)=0.15 v(xeq.vrefb)=0.15 v(xeq.vmid)={vdd/2} v(xeq.vrefa)=0.2 v(xeq.xbus)=0.2 v(xeq.xsink.ng)=0.25 v(ieq)=0.3
.ic v(xeq.xdvvc1.a_r)=0.2 v(xeq.xdvvc1.a_f)=0.2 v(xeq.xdvvc2.a_r)=0.2 v(xeq.xdvvc2.a_f)=0.2
.ic v(xeq.xdvvc3.a_r)=0.2 v(xeq.xdvvc3.a_f)=0.2 v(xeq.xdvvc4.a_r)=0.2 v(xeq.xdvvc4.a_f)=0.2
.ic v(xeq.xdvvc1.b_r)=0.15 v(xeq.xdvvc1.b_f)=0.15 v(xeq.xdvvc2.b_r)=0.15 v(xeq.xdvvc2.b_f)=0.15
.ic v(xeq.xdvvc3.b_r)=0.15 v(xeq.xdvvc3.b_f)=0.15 v(xeq.xdvvc4.b_r)=0.15 v(xeq.xdvvc4.b_f)=0.15

* With a 4 ps step cap the start from uic failed at ff_0p735v_m40c_rc115 on
* the first equaliser (time step too small on ieq at 96 ps), so eqcheck.py
* repeats such a run at 2 ps.
.options method=trap
.tran 1p {tstop} 0 {tmax} uic

.control
set wr_singlescale
set wr_vecnames
run
wrdata eqcheck.dat v(p0) v(xeq.phi1) v(xeq.sx) v(trim_r1) v(trim_f1) v(trim_r2) v(trim_f2) v(trim_r3) v(trim_f3) v(trim_r4) v(trim_f4)
echo RXDLL_END
.endc
.end
