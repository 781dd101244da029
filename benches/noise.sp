RXDLL delay stage noise at its switching point
* ------------------------------------------------------------------
* noise.sp  Output noise current of one stage mid-transition
* ------------------------------------------------------------------

* ---------------- supplies and controls ----------------
vsup    vdd   0 {vdd}
vvctrl  vctrl 0 dc {vctrl_lock} ac 1
vtrim   trim  0 {vdd/2}
vband0  band0 0 {vdd*band0}
vband1  band1 0 {vdd*band1}
vband2  band2 0 {vdd*band2}

* ---------------- stage ----------------
* in_p high and in_n low: out_p is pulled up and out_n down, and both
* outputs are held at mid-rail, where the starved paths set the edges.
vin_p   in_p  0 {vdd}
vin_n   in_n  0 0
x1      in_p in_n out_p out_n vctrl trim trim band0 band1 band2 vdd 0 vcdl_stage
Cw_in_p in_p  0 {0.15f*wire_scale}
Cw_in_n in_n  0 {0.15f*wire_scale}

* ---------------- current sense ----------------
* Each held output's source current is copied onto a node at 1 V/A, since
* .noise reads voltages only.
vhold_p out_p 0 {vdd/2}
vhold_n out_n 0 {vdd/2}
hsense_p sense_p 0 vhold_p 1
hsense_n sense_n 0 vhold_n 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
noise v({output}) vvctrl dec {per_decade} {fstart} {fstop}
setplot noise1
wrdata noise_{output}.dat onoise_spectrum
echo RXDLL_END
.endc
.end
