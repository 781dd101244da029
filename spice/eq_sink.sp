* ------------------------------------------------------------
* eq_sink.sp  Slot current and the island's level
* ------------------------------------------------------------
* The slot current takes half a reference period of charge from each
* channel's plate a in turn, through the same devices, so it takes the same
* charge from each. It takes about the mean interval charge, so the island
* does not climb frame by frame. Its exact size does not reach the trims:
* the transfer removes the mean, and any difference stays on the island.
* The island's level sets it: a pair compares xbus with vrefa and adds to
* the slot current while the island is high.
.subckt eq_sink xbus slot p4 h2r gear ieq vref vrefa vrefb vdd vss

* ---------------- references ----------------
* vref, the integrators' reference, carries no current. vrefb holds every
* plate b while its plate a integrates, so it takes the charging current in
* phi1 and gives the slot current back; 5 pF keeps it within about 10 mV.
* vrefa, 0.2 V, is the island's level. It carries no current.
Rref1     vdd    vref   {100k*res_spread}
Rref2     vref   vss    {100k*res_spread}
Cref      vref   vss    {50f*cap_spread}
Rrefb1    vdd    vrefb  {20k*res_spread}
Rrefb2    vrefb  vss    {20k*res_spread}
Crefb     vrefb  vss    {5p*cap_spread}
Rrefa1    vdd    vrefa  {250k*res_spread}
Rrefa2    vrefa  vss    {100k*res_spread}
Crefa     vrefa  vss    {50f*cap_spread}
Cx        xbus   vss    {20f*cap_spread}                $ the island's own capacitance between transfers

* ---------------- level pair ----------------
* The island sits near 0.2 V, so the pair is pmos. The vrefa side feeds
* the slot mirror: a higher island takes more current from the slot.
Nbn       pb     ieq    vss    vss nmos_lvt nfin=2 l=40n  $ ieq copy, 5 uA
Nbp       pb     pb     vdd    vdd pmos_lvt nfin=2 l=40n
Ntl       tl     pb     vdd    vdd pmos_lvt nfin=2 l=40n  $ 5 uA tail
Npx       dx     xbus   tl     vdd pmos_lvt nfin=2 l=40n
Npr       ns     vrefa  tl     vdd pmos_lvt nfin=2 l=40n  $ 2.5 uA at balance
Nlx       dx     dx     vss    vss nmos_lvt nfin=2 l=40n

* ---------------- slot current ----------------
* It flows only in p4's high half and only while h2r is high, so each slot
* is the same half period, through the same devices, whichever channel it
* is. Eight times ns, 20 uA at balance; sixteen times in the gear, which
* integrates four periods instead of two.
Nsw4      slot   p4     sb     vss nmos_lvt nfin=8 l=20n  $ the slot window, shared, so its offset is common
Nswh      sb     h2r    sk     vss nmos_lvt nfin=8 l=20n
Nns       ns     ns     vss    vss nmos_lvt nfin=2 l=40n
Nsk1      sk     ns     vss    vss nmos_lvt nfin=8 l=40n
Nsk2      sk     ns     vss    vss nmos_lvt nfin=8 l=40n
Nskg      sk     ns     gsw    vss nmos_lvt nfin=16 l=40n $ eight more units in the gear
Ngsw      gsw    gear   vss    vss nmos_lvt nfin=16 l=20n

* ---------------- wire load ----------------
Cw_tl     tl     vss {0.15f*wire_scale}
Cw_dx     dx     vss {0.15f*wire_scale}
Cw_pb     pb     vss {0.15f*wire_scale}
Cw_ns     ns     vss {0.15f*wire_scale}
Cw_gsw    gsw    vss {0.15f*wire_scale}
Cw_slot   slot   vss {0.15f*wire_scale}
Cw_sb     sb     vss {0.15f*wire_scale}
Cw_sk     sk     vss {0.15f*wire_scale}
.ends eq_sink
