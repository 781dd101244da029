+incdir+model
rtl/rxdll_sync.sv
rtl/rxdll_reset_sync.sv
rtl/rxdll_cdc.sv
rtl/rxdll_lockdet.sv
rtl/rxdll_harmdet.sv
rtl/rxdll_band.sv
rtl/rxdll_seq.sv
rtl/rxdll_regs.sv
rtl/rxdll_ctrl.sv
model/rxdll_model.sv
