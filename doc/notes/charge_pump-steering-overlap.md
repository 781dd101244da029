# Charge pump: steering pair broke before it made

## 1 Observation

With ref and fb aligned at 2 GHz and vctrl held at vmid, the first pump cut took 1.04 fC a cycle out of vctrl at tt (limit 0.1 fC). The gain check showed the same offset, 5.96 uA for fb 20 ps late against -10.27 uA for fb 20 ps early.

## 2 Cause

The dn dump switch was driven straight from nand(dn, en) and the dn output switch through one more inverter. The dump switch therefore opened about 8 ps before the output switch closed, both NMOS switches were off together, and the sink pulled its drain node from 0.26 V down to 15 mV. That node was then recharged from vctrl when the output switch closed.

## 3 Fix

Both phases of each steering pair are now taken from the nand through one inverter and one always-on pass gate of matched delay. The last stage of each phase is skewed: the PMOS pair's drivers fall fast and rise slowly, the NMOS pair's drivers rise fast and fall slowly, so each pair makes before it breaks in both directions. The pull-down of the dn output driver (Nn_dg) trims the residue, about 0.15 fC a fin. With the 48-fin PMOS switches it has four fins, and the net charge is 0.03 fC a cycle at tt. The gain check then reads 8.06 uA and -7.62 uA against 8.0 uA expected. Any change to the switch sizes needs this trim repeated.

The skewed last stages of this fix were replaced in revision 95fb401 by equal last stages behind a skewed middle stage, because their slow edges made the net charge move with temperature (doc/notes/charge_pump-qnet-ss-cold.md).
