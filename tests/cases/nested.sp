* ------------------------------------------------------------
* nested.sp  Subcircuit defined inside another
* ------------------------------------------------------------
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=1 l=20n
.ends inv

* inner is defined inside outer, and outer's own device follows it
.subckt outer a y vdd vss
.subckt inner a y vdd vss
X1 a m vdd vss inv
Nsw y a m vss nmos_lvt nfin=3 l=20n
.ends inner
X2 a y vdd vss inner
Nload vdd a vss vss nmos_lvt nfin=4 l=40n
.ends outer
