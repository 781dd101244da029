compose check
* ------------------------------------------------------------
* deck.sp  Small deck for the composer
* ------------------------------------------------------------
Xdrv in out vdd 0 driver
.tran 1p 1n
.end
