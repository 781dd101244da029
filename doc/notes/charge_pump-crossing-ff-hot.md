# Charge pump: net switching charge at ff, 0.665 V and 125 C

## 1 Observation

At the crossing ff_0p665v_125c (`make crossings`, bench pump, schematic) the net switching charge with aligned detector inputs was -0.123 fC a cycle, where the row pump_qnet allows -0.1 to 0.1 fC. The locked corners gave -0.023 to -0.058 fC, and the slow crossing with fast passives (ss_0p665v_125c_rc085) gave -0.056 fC. The current match at the same crossing was 0.32 %, well inside its row.

## 2 Reading

The charge of each of the twelve cycles of the aligned run was integrated from the ammeter current. It was -0.118 fC in the first cycle and -0.123 fC in every cycle after it, so the figure is a steady offset, not a settling residue. The up and dn pulses were both 25.7 ps wide at vdd/2 and swung to the rail, so the detector delivers matched pulses. The pump current peaked at +116 uA on the up side and -150 uA on the dn side within each pulse. The same readings at ss_0p665v_125c_rc085 were 35.0 ps pulses, +94 and -127 uA, and -0.056 fC.

## 3 Likely cause

The residue comes from the steering switches, not from the pulse widths. The make-before-break skew of the last driver stages and the charge that the wide switches inject both change with supply and temperature, and the dn output driver's pull-down (Nn_dg) was trimmed at tt, where it holds the charge near zero. At ff with the low supply and 125 C the residue moves by about -0.1 fC from its typical value, which is less than one fin of that trim (about 0.15 fC a fin). A trim that holds every corner and crossing needs the residue to move less over supply and temperature, for example with matched dummy switches on the steering nodes. The block was not changed here.
