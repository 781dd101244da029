* ------------------------------------------------------------
* offsets_cells.sp  Cells of the offset selection tests
* ------------------------------------------------------------
.subckt comp inp inn out vdd vss
Nn_a x inp t vss nmos_lvt nfin=2 l=40n
Nn_b out inn t vss nmos_lvt nfin=2 l=40n
Nn_t t vdd vss vss nmos_lvt nfin=4 l=40n m=2
.ends comp

.subckt stage in out vdd vss
Np out in vdd vdd pmos_lvt nfin=2 l=20n
Nn out in vss vss nmos_lvt nfin=1 l=20n
.ends stage

.subckt pair a y vdd vss
X1 a m vdd vss stage
X2 m y vdd vss stage
.ends pair
