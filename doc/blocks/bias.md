# bias: pump and equaliser bias

## 1 Design

The 20 uA from the chip's bias block enters a diode of four nmos instances (nfin 2, l=40n), each the geometry of the ieq device, so every instance runs at the current density of the ieq diode at 5 uA. Four copies of the same device, through an enable switch of 4 fins, sink 20 uA from the charge pump's reference input (icp). One copy, through its own switch, feeds 5 uA into a pmos mirror, which drives it into the ieq diode (nmos, nfin 2, l=40n). ieq is the gate voltage of that diode, and the equaliser's current sources copy it with the same device geometry. Each mirror uses the same device size on both sides, so the ratios are set by instance counts.

en is a power-down. When it is low the switches cut both branches, a pmos parks the mirror gate at vdd, and an nmos pulls ieq to vss, so no equaliser source conducts. The block contains 18 transistors.

The charge pump's servo and sinks take their bias from icp, so en must be high well before the pump is enabled.

## 2 Ports

The ports are listed in the next table in subcircuit order.

| Port | Direction | Description |
|---|---|---|
| ibias | in | 20 uA flowing into the pin |
| en | in | low powers the block down |
| icp | out | sinks 20 uA from the charge pump's ibias port |
| ieq | out | bias gate, nmos_lvt nfin=2 l=40n carrying 5 uA |
| vdd, vss | supply | 0.7 V |

## 3 Results

The pump bench feeds ibias from an ideal 20 uA source and holds en high, and the charge pump scales icp to 200 uA. The block's own currents are not printed, so the pump currents in the next table show the bias and pump mirrors together. They come from the schematic in the sign-off run `signoff run signoff/rxdll.toml`, bench pump, with vctrl held at vmid.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---:|---:|---:|
| icp_up_ua at vmid | 191.4 | 177.7 | 200.0 |
| icp_dn_ua at vmid | 191.9 | 177.6 | 200.7 |

The dn current is set by the sinks, which copy icp through the pump's reference mirror, so at ss the chain of bias and pump mirrors delivers 11 % less than its nominal 200 uA. How this error divides between the bias block and the pump was not measured.

ieq is not loaded or measured in the pump bench, and the bench never drives en low.
