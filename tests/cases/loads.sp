* ------------------------------------------------------------
* loads.sp  Small hierarchy for gate-load sums
* ------------------------------------------------------------
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt nfin=2 l=20n
Nn y a vss vss nmos_lvt nfin=1 l=20n
.ends inv

.subckt pair a b y vdd vss
X1 a mid vdd vss inv
Nsw y b mid vss nmos_lvt nfin=3 l=40n
.ends pair

.subckt top p q vdd vss
Xa p q out vdd vss pair
Xb q p out2 vdd vss pair
Nload vdd p vss vss nmos_lvt nfin=4 l=20n
.ends top

.subckt bad a vdd vss
Nx vdd a vss vss nmos_lvt nfin=2 l=0.02u
.ends bad
