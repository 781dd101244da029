* ------------------------------------------------------------
* sampler_load.sp  Clock input of one lane sampler
* ------------------------------------------------------------
.subckt sampler_load ck vdd vss

* StrongARM tail switch and output precharge
Ntail  tail  ck  vss  vss  nmos_lvt nfin=4 l=20n   $ 8 Gb/s regeneration current
Npre   pre   ck  vdd  vdd  pmos_lvt nfin=2 l=20n   $ resets the output within half a cycle

Cw_tail  tail  vss  {0.15f*wire_scale}
Cw_pre   pre   vss  {0.15f*wire_scale}

.ends sampler_load
