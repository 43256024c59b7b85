Drawn core slowed by p and n sides routed differently
=====================================================

The first extraction of the drawn int1 read 158.3 ns at tt and 158.4 ns at ss_hot in settle_core, against 98.6 ns and 136.8 ns on the schematic.
y1 already held 3.5 mV before the packet (0.5 uV on the schematic), and in phase 2 it crept by about 90 uV between 100 ns and 300 ns while its common mode drifted by 20 mV.

The channels carried the p and n nets in one fixed order, so the two halves had different neighbours.
fn and fp ran side by side (300 fF), fp ran beside vbn (264 fF against 68 fF for fn), inp beside fp (65 fF against 8 fF from inn to fn), outn beside cmfb (17 fF against 1.7 fF), and the OTA's inp trunk beside outn.
Common-mode steps then became differential error.
The largest comes at the first phase 2 after reset, when the virtual grounds' common mode rises from 1.1 V to 1.65 V (the schematic does the same), and a slow one is the CMFB's drift during phase 2.

Every channel now has a third net between the p and n nets (fn vbn fp, fn inp inn fp, an vbp ap, outn vcn outp, outp cmfb outn), and alternate rows reverse the order.
Each output trunk runs beside the input that it feeds back to, and in the array vgp and vgn, y1p and y1n leave through mirrored row gaps and cross in the middle column gap.
fn to fp fell to 13 fF and the p and n couplings to vg, tp and y1 now differ by 2 to 3 fF.
settle_core on the extracted layout then read 98.1 ns at tt and 138.8 ns at ss_hot, with -0.9 mV on y1 before the packet at tt.
