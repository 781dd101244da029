* ------------------------------------------------------------
* sampler_load.sp  Clock inputs of one lane's four samplers
* ------------------------------------------------------------
.subckt sampler_load ck vdd vss

* The four samplers of a lane hang on one clock net and are identical, so
* each device is written once with m=4 and each local net carries four
* samplers' wire. This evaluates a quarter of the devices for the same load.

* StrongARM tail switch and output precharge
Ntail  tail  ck  vss  vss  nmos_lvt nfin=4 l=20n m=4   $ 8 Gb/s regeneration current
Npre   pre   ck  vdd  vdd  pmos_lvt nfin=2 l=20n m=4   $ resets the output within half a cycle

Cw_tail  tail  vss  {4*0.15f*wire_scale}
Cw_pre   pre   vss  {4*0.15f*wire_scale}

.ends sampler_load
