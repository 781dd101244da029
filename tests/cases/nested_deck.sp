nested deck
* ------------------------------------------------------------
* nested_deck.sp  Deck with a load subcircuit of its own
* ------------------------------------------------------------
Vdd vdd 0 0.7
.subckt load p vdd vss
X1 p q vdd vss inv
X2 q r vdd vss
+ inv
.ends load
Xo in out vdd 0 outer
Xl out vdd 0 load
Ntop out in 0 0 nmos_lvt nfin=1 l=20n
.end
