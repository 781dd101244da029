# averager: update sign after the dvvc change

When the dvvc was changed to charge its capacitors up from vss, a long interval began to leave its capacitor above the mean instead of below it. The averager still fed the trim with the mean-side current minus the interval-side current of an nmos pair, and in the first run with the pmos input pair the trim that ends the long interval fell by 1.2 mV an update. The mirror outputs were swapped so that the mean side sources current into the trim and the interval side sinks it, and the common-mode pull was turned round to lift the mean bus when the trims sit high. The next run moved that trim up by 1.8 mV an update.
