* ------------------------------------------------------------
* phase_buffer.sp  Phase driver into four lane samplers
* ------------------------------------------------------------
.subckt phase_buffer in out vdd vss

* input stage, the only load on the delay stage
* Its threshold offset moves the phase by the offset over the stage's slow
* edge, so it is 24 one-fin instances a side. Its gate load equals one
* stage input (the switches), which the reference and dummy loads rely on.
Np1  mid  in   vdd  vdd  pmos_lvt nfin=1 l=20n  m=24
Nn1  mid  in   vss  vss  nmos_lvt nfin=1 l=20n  m=24

* output stage
Np2  out  mid  vdd  vdd  pmos_lvt nfin=1 l=20n  m=14   $ 20-80 % under 15 ps into 10 fF and four samplers
Nn2  out  mid  vss  vss  nmos_lvt nfin=1 l=20n  m=10

Cw_mid  mid  vss  {0.15f*wire_scale}

.ends phase_buffer
