Operating point of the loop2 bench at ss_cold after the reset amplifier
=======================================================================

After OTA2 gained its reset amplifier and its trim (notes 89 and 90), the loop2 bench at ss_cold (signoff sim, 3.0 V, 0 C) failed dynamic gmin, true gmin and source stepping and spent over seven minutes in its transient operating point without finishing, while tt and ff_cold ran.

Two things were changed, one at a time, and only the second was needed.
First, the reset amplifier's tail node ``at`` floats in operation between MAE and the three off pmos of its pair, so OTA2 got MAK, a 1u/0.45u nmos that holds ``at`` at AVSS while RSTB is high. The stepping still failed with it alone.
Second, the bench set OTA2's outputs to vdd/2 at the 3.0 V corners beside its CMFB node (note 65). With the trimmed OTA2 that hint fought the solution. Without it (the CMFB node's nodeset kept) dynamic gmin stepping converged, with the outputs at 1.501 V and the CMFB node at 2.072 V.
OTA1 has the same floating tail node in operation and no MAK yet, since it is drawn; loop1, settle and settle_core found their operating points at every corner run with it.
