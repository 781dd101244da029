# Charge pump: servo too slow for the hold bench

## 1 Observation

In the first pump bench, vctrl was stepped between vlo, vmid and vhi every 3 ns with up held on. The up current was still moving at the end of each step, and the reported match was 3.2 % although a DC sweep of the same circuit gave 0.5 %.

## 2 Cause

The servo amplifier ran on 2.5 uA into 1 pF on vbp. It slewed at about 2.5 mV/ns and needed 3 to 4 ns to follow a 50 mV step of vctrl.

## 3 Fix

The servo tail was raised to 10 uA (nfin=4 copies of the vbn density) with nfin=4 inputs and loads, and the vbp capacitor was reduced to 0.5 pF. A 100 mV step of vctrl now settles in about 0.6 ns with no overshoot, and the bench match is 0.40 % at tt with that amplifier. The replica node stays the non-dominant pole, so the vbp capacitor should not be reduced further without a new step test.
