offsets deck
* ------------------------------------------------------------
* offsets_deck.sp  Comparator and two stage pairs beside a driver
* ------------------------------------------------------------
Vdd vdd 0 0.7
Ndrv in ck 0 0 nmos_lvt nfin=1 l=20n
xwin vc vref below vdd 0 comp
xp1 in mid vdd 0 pair
xp2 mid out vdd 0 pair
.tran 1p 1n
.control
run
.endc
.end
