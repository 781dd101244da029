* ------------------------------------------------------------
* cells.sp  Small hierarchy for transistor counting
* ------------------------------------------------------------
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2
Nn y a vss vss nmos_lvt nfin=1
Cw_y y vss {0.15f*wire_scale}
.ends inv

* two inverters in series
.subckt buffer a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss
+ inv
Cw_mid mid vss {0.15f*wire_scale}
.ends buffer

.subckt driver a y vdd vss
Xbuf a m vdd vss buffer
Xout m y vdd vss inv ; last stage
Nkeep m y vss vss nmos_lvt nfin=1 l=40n
.ends driver
