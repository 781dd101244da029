* ------------------------------------------------------------------
* lane_load.sp  One lane's phase wire and samplers, as the benches load a phase
* ------------------------------------------------------------------
* 10 fF of wire in two halves with 100 ohm between, and the lane's four
* samplers (one sampler_load) at the far end. The loop and equaliser benches
* hang one on each phase, so both see the IP's phase load.
.subckt lane_load p vdd vss
C1   p    vss {5f*wire_scale*cap_spread}
R1   p    far {100*wire_scale*res_spread}
C2   far  vss {5f*wire_scale*cap_spread}
xs   far vdd vss sampler_load
.ends lane_load
