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
.subckt eq_sink xbus slot p4 h2r sx gear ieq vref vmid vrefa vrefb vdd vss

* ---------------- references ----------------
* vmid, the trims' mid-range, and vref, the integrators' reference at
* 0.15 V, carry no current. vrefb, also 0.15 V, holds every plate b while
* its plate a integrates, so it takes the charging current in phi1 and
* gives the slot current back. 20 pF keeps it within about 2 mV over an
* integration, because plate a follows it. vrefa, 0.2 V, is the island's
* level, and carries no current either.
Rmid1     vdd    vmid   {100k*res_spread}
Rmid2     vmid   vss    {100k*res_spread}
Cmid      vmid   vss    {50f*cap_spread}
Rref1     vdd    vref   {366k*res_spread}
Rref2     vref   vss    {100k*res_spread}
Cref      vref   vss    {50f*cap_spread}
Rrefb1    vdd    vrefb  {36.6k*res_spread}
Rrefb2    vrefb  vss    {10k*res_spread}
Crefb     vrefb  vss    {20p*cap_spread}
Rrefa1    vdd    vrefa  {250k*res_spread}
Rrefa2    vrefa  vss    {100k*res_spread}
Crefa     vrefa  vss    {50f*cap_spread}
Cx        xbus   vss    {20f*cap_spread}                $ the island's own capacitance between transfers

* ---------------- level pair ----------------
* The island sits near 0.2 V, so the pair is pmos. The vrefa side feeds
* the slot mirror: a higher island takes more current from the slot.
Nbn       pb     ieq    vss    vss nmos_lvt nfin=2 l=40n  $ ieq copy, 5 uA
Nbp       pb     pb     vdd    vdd pmos_lvt nfin=2 l=40n
Ntl       tl     pb     vdd    vdd pmos_lvt nfin=6 l=40n  $ 15 uA tail, so the island settles in a few frames
Npx       dx     xbus   tl     vdd pmos_lvt nfin=6 l=40n
Npr       ns     vrefa  tl     vdd pmos_lvt nfin=6 l=40n  $ 7.5 uA at balance
Nlx       dx     dx     vss    vss nmos_lvt nfin=6 l=40n

* ---------------- slot current ----------------
* It flows only in p4's high half and only while h2r is high, so each slot
* is the same half period, through the same devices, whichever channel it
* is. Eight thirds of ns, 20 uA at balance; sixteen times in the gear, which
* integrates four periods instead of two.
Nns       ns     ns     vss    vss nmos_lvt nfin=6 l=40n
* The slot current's gate is sampled during the transfer, while the island
* is joined, and held through the slots, so that every slot of a frame
* takes the same current while the lone xbus node drifts. The window (p4
* high and h2r high) switches the sink's source to vss through one wide
* device, so that under plate a stand only the channel's select and the
* sink itself.
Nsmp      ns     sx     ng     vss nmos_lvt nfin=1 l=20n
Cng       ng     vss    {100f*cap_spread}
Nwa       wn     p4     wm     vss nmos_lvt nfin=1 l=20n
Nwb       wm     h2r    vss    vss nmos_lvt nfin=1 l=20n
Nwc       wn     p4     vdd    vdd pmos_lvt nfin=1 l=20n
Nwd       wn     h2r    vdd    vdd pmos_lvt nfin=1 l=20n
Nwe       we     wn     vdd    vdd pmos_lvt nfin=3 l=20n  $ we: window, p4 and h2r
Nwf       we     wn     vss    vss nmos_lvt nfin=3 l=20n
Nsk1      slot   ng     sks    vss nmos_lvt nfin=8 l=40n
Nsk2      slot   ng     sks    vss nmos_lvt nfin=8 l=40n
Nskg      slot   ng     gsw    vss nmos_lvt nfin=16 l=40n $ eight more units in the gear
Nwin      sks    we     vss    vss nmos_lvt nfin=16 l=20n
Ngsw      gsw    gear   sks    vss nmos_lvt nfin=16 l=20n

* ---------------- wire load ----------------
Cw_tl     tl     vss {0.15f*wire_scale}
Cw_dx     dx     vss {0.15f*wire_scale}
Cw_pb     pb     vss {0.15f*wire_scale}
Cw_ns     ns     vss {0.15f*wire_scale}
Cw_ng     ng     vss {0.15f*wire_scale}
Cw_gsw    gsw    vss {0.15f*wire_scale}
Cw_slot   slot   vss {0.15f*wire_scale}
Cw_wn     wn     vss {0.15f*wire_scale}
Cw_wm     wm     vss {0.15f*wire_scale}
Cw_we     we     vss {0.15f*wire_scale}
Cw_sks    sks    vss {0.15f*wire_scale}
.ends eq_sink
