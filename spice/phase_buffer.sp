* ------------------------------------------------------------
* phase_buffer.sp  Phase driver into four lane samplers
* ------------------------------------------------------------
.subckt phase_buffer in out vdd vss

* input stage, the only load on the delay stage
Np1  mid  in   vdd  vdd  pmos_lvt nfin=3  l=20n   $ fan-out of about 4 into the output stage
Nn1  mid  in   vss  vss  nmos_lvt nfin=3  l=20n

* output stage
Np2  out  mid  vdd  vdd  pmos_lvt nfin=14 l=20n   $ 20-80 % under 15 ps into 10 fF and four samplers
Nn2  out  mid  vss  vss  nmos_lvt nfin=10 l=20n

Cw_mid  mid  vss  {0.15f*wire_scale}

.ends phase_buffer
