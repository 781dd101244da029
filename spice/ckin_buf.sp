* ------------------------------------------------------------
* ckin_buf.sp  Clock input buffer with ckp-clocked line gating
* ------------------------------------------------------------
.subckt ckin_buf ckp ckn en_line ref_p ref_n ref_pd ref_div vdd vss

* ---------------- input pair ----------------

* Every device on the ref_p, ref_n and ref_pd edges is written as one-fin
* instances, so that its threshold offset averages over its fins.

* input inverters, three fins to keep the pins' load light
Nckp_up          ckp_inverted  ckp           vdd           vdd  pmos_lvt  nfin=1  l=20n  m=3
Nckp_down        ckp_inverted  ckp           vss           vss  nmos_lvt  nfin=1  l=20n  m=3
Nckn_up          ckn_inverted  ckn           vdd           vdd  pmos_lvt  nfin=1  l=20n  m=3
Nckn_down        ckn_inverted  ckn           vss           vss  nmos_lvt  nfin=1  l=20n  m=3

* cross-coupled hold, weak so that it only trims the crossing
Nholdp_up        ckp_inverted  ckn_inverted  vdd           vdd  pmos_lvt  nfin=1  l=20n
Nholdp_down      ckp_inverted  ckn_inverted  vss           vss  nmos_lvt  nfin=1  l=20n
Nholdn_up        ckn_inverted  ckp_inverted  vdd           vdd  pmos_lvt  nfin=1  l=20n
Nholdn_down      ckn_inverted  ckp_inverted  vss           vss  nmos_lvt  nfin=1  l=20n

* gate clocks, shared by the output gates, the latches and the divider clock
Ngate_ck_up      gate_ck       ckp_inverted  vdd           vdd  pmos_lvt  nfin=1  l=20n  m=5
Ngate_ck_down    gate_ck       ckp_inverted  vss           vss  nmos_lvt  nfin=1  l=20n  m=5
Ngate_ckb_up     gate_ckb      ckn_inverted  vdd           vdd  pmos_lvt  nfin=1  l=20n  m=5
Ngate_ckb_down   gate_ckb      ckn_inverted  vss           vss  nmos_lvt  nfin=1  l=20n  m=5

* divider clock, never gated
* A kit inverter is used here so that the netlist of this block carries the
* cell for the clock drivers of the benches.
xref_div         vss  vdd  gate_ckb  ref_div  INVx2_ASAP7_75t_L

* dummy load on gate_ck
* It stands in for the kit inverter and the ref_n nor on gate_ckb, because
* unequal gate clock loads show up as skew between ref_p and ref_pd. It has
* two fins more per side than those gates, for the kit cell's extracted
* wiring, which took the skew from 0.86 ps to 0.20 ps at tt.
Ndummy_up        dummy_out     gate_ck       vdd           vdd  pmos_lvt  nfin=1  l=20n  m=12
Ndummy_down      dummy_out     gate_ck       vss           vss  nmos_lvt  nfin=1  l=20n  m=10

* ---------------- enable latches ----------------

* minimum size, since each latch has half a period to settle

* capture latch, static, open while ckp is high
* en_line is asynchronous. This latch closes on the falling edge of ckp and
* regenerates over the low half-period before the line latch closes.
Ncap_in_pu       capture_in_p  en_line       vdd           vdd  pmos_lvt  nfin=1  l=20n
Ncap_in_pc       capture_x     gate_ckb      capture_in_p  vdd  pmos_lvt  nfin=1  l=20n
Ncap_in_nc       capture_x     gate_ck       capture_in_n  vss  nmos_lvt  nfin=1  l=20n
Ncap_in_nd       capture_in_n  en_line       vss           vss  nmos_lvt  nfin=1  l=20n
Ncap_inv_up      capture_q     capture_x     vdd           vdd  pmos_lvt  nfin=1  l=20n
Ncap_inv_down    capture_q     capture_x     vss           vss  nmos_lvt  nfin=1  l=20n
Ncap_fb_pu       capture_fb_p  capture_q     vdd           vdd  pmos_lvt  nfin=1  l=20n
Ncap_fb_pc       capture_x     gate_ck       capture_fb_p  vdd  pmos_lvt  nfin=1  l=20n
Ncap_fb_nc       capture_x     gate_ckb      capture_fb_n  vss  nmos_lvt  nfin=1  l=20n
Ncap_fb_nd       capture_fb_n  capture_q     vss           vss  nmos_lvt  nfin=1  l=20n

* line latch, dynamic, open while ckp is low
Nline_in_pu      line_in_p     capture_x     vdd           vdd  pmos_lvt  nfin=1  l=20n
Nline_in_pc      line_en       gate_ck       line_in_p     vdd  pmos_lvt  nfin=1  l=20n
Nline_in_nc      line_en       gate_ckb      line_in_n     vss  nmos_lvt  nfin=1  l=20n
Nline_in_nd      line_in_n     capture_x     vss           vss  nmos_lvt  nfin=1  l=20n
Nline_inv_up     line_enb      line_en       vdd           vdd  pmos_lvt  nfin=1  l=20n
Nline_inv_down   line_enb      line_en       vss           vss  nmos_lvt  nfin=1  l=20n

* detector latch, dynamic, open while ckp is high
* It passes the line enable half a period later, so ref_pd starts and stops
* on the ckn edge that follows the first and last ref_p edge.
Ndet_in_pu       det_in_p      line_enb      vdd           vdd  pmos_lvt  nfin=1  l=20n
Ndet_in_pc       det_en        gate_ckb      det_in_p      vdd  pmos_lvt  nfin=1  l=20n
Ndet_in_nc       det_en        gate_ck       det_in_n      vss  nmos_lvt  nfin=1  l=20n
Ndet_in_nd       det_in_n      line_enb      vss           vss  nmos_lvt  nfin=1  l=20n

* ---------------- output gates ----------------

* ref_p, nand and driver
* The series nmos pair has four fins so that the falling nand output keeps
* up with the four-fin driver, which is sized for the stage input.
Nrefp_nand_pa    refp_gate     gate_ck       vdd           vdd  pmos_lvt  nfin=1  l=20n  m=2
Nrefp_nand_pb    refp_gate     line_en       vdd           vdd  pmos_lvt  nfin=1  l=20n  m=2
Nrefp_nand_na    refp_gate     gate_ck       refp_stack    vss  nmos_lvt  nfin=1  l=20n  m=4
Nrefp_nand_nb    refp_stack    line_en       vss           vss  nmos_lvt  nfin=1  l=20n  m=4
Nrefp_up         ref_p         refp_gate     vdd           vdd  pmos_lvt  nfin=1  l=20n  m=4
Nrefp_down       ref_p         refp_gate     vss           vss  nmos_lvt  nfin=1  l=20n  m=4

* ref_pd, same gate on the complementary clock
Nrefpd_nand_pa   refpd_gate    gate_ckb      vdd           vdd  pmos_lvt  nfin=1  l=20n  m=2
Nrefpd_nand_pb   refpd_gate    det_en        vdd           vdd  pmos_lvt  nfin=1  l=20n  m=2
Nrefpd_nand_na   refpd_gate    gate_ckb      refpd_stack   vss  nmos_lvt  nfin=1  l=20n  m=4
Nrefpd_nand_nb   refpd_stack   det_en        vss           vss  nmos_lvt  nfin=1  l=20n  m=4
Nrefpd_up        ref_pd        refpd_gate    vdd           vdd  pmos_lvt  nfin=1  l=20n  m=4
Nrefpd_down      ref_pd        refpd_gate    vss           vss  nmos_lvt  nfin=1  l=20n  m=4

* ref_n, nor and driver, held high while disabled
* The series pmos pair has four fins to match the fall of the ref_p nand.
Nrefn_nor_pa     refn_gate     gate_ckb      refn_stack    vdd  pmos_lvt  nfin=1  l=20n  m=4
Nrefn_nor_pb     refn_stack    line_enb      vdd           vdd  pmos_lvt  nfin=1  l=20n  m=4
Nrefn_nor_na     refn_gate     gate_ckb      vss           vss  nmos_lvt  nfin=1  l=20n  m=2
Nrefn_nor_nb     refn_gate     line_enb      vss           vss  nmos_lvt  nfin=1  l=20n  m=2
Nrefn_up         ref_n         refn_gate     vdd           vdd  pmos_lvt  nfin=1  l=20n  m=4
Nrefn_down       ref_n         refn_gate     vss           vss  nmos_lvt  nfin=1  l=20n  m=4

* ---------------- wire loads ----------------

Cw_ckp_inverted  ckp_inverted  vss  {0.15f*wire_scale}
Cw_ckn_inverted  ckn_inverted  vss  {0.15f*wire_scale}
Cw_gate_ck       gate_ck       vss  {0.15f*wire_scale}
Cw_gate_ckb      gate_ckb      vss  {0.15f*wire_scale}
Cw_dummy_out     dummy_out     vss  {0.15f*wire_scale}
Cw_capture_in_p  capture_in_p  vss  {0.15f*wire_scale}
Cw_capture_in_n  capture_in_n  vss  {0.15f*wire_scale}
Cw_capture_x     capture_x     vss  {0.15f*wire_scale}
Cw_capture_q     capture_q     vss  {0.15f*wire_scale}
Cw_capture_fb_p  capture_fb_p  vss  {0.15f*wire_scale}
Cw_capture_fb_n  capture_fb_n  vss  {0.15f*wire_scale}
Cw_line_in_p     line_in_p     vss  {0.15f*wire_scale}
Cw_line_in_n     line_in_n     vss  {0.15f*wire_scale}
Cw_line_en       line_en       vss  {0.15f*wire_scale}
Cw_line_enb      line_enb      vss  {0.15f*wire_scale}
Cw_det_in_p      det_in_p      vss  {0.15f*wire_scale}
Cw_det_in_n      det_in_n      vss  {0.15f*wire_scale}
Cw_det_en        det_en        vss  {0.15f*wire_scale}
Cw_refp_gate     refp_gate     vss  {0.15f*wire_scale}
Cw_refp_stack    refp_stack    vss  {0.15f*wire_scale}
Cw_refpd_gate    refpd_gate    vss  {0.15f*wire_scale}
Cw_refpd_stack   refpd_stack   vss  {0.15f*wire_scale}
Cw_refn_gate     refn_gate     vss  {0.15f*wire_scale}
Cw_refn_stack    refn_stack    vss  {0.15f*wire_scale}

.ends ckin_buf
