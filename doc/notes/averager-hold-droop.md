# averager: trims drooping after each update

With five-transistor transconductors whose mirrors returned straight to vss, every trim kept falling for about 2 ns after phi2 ended, by 4 to 9 mV an update, and the higher trims fell further. The tails went off with phi2, but the mirror gate then discharged slowly through its own diode while the mirror output kept sinking from the trim. phi3 emptied the interval capacitors during the same time, which turned the interval side fully on. The level dependence pulled the trims towards each other and read as a differential leak of about 25 % an update.

The mirrors now return through an nmos switch on phi2, and a pmos pull-up takes the tail bias to vdd as phi2 falls. In the next run the trims stayed within 0.05 mV between updates.
