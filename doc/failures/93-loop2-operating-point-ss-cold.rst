Operating point of the loop2 bench at ss_cold after the reset amplifier
=======================================================================

After OTA2 gained its reset amplifier and its trim (notes 89 and 90), the loop2 bench at ss_cold (signoff sim, 3.0 V, 0 C) failed dynamic gmin, true gmin and source stepping and spent over seven minutes in its transient operating point without finishing, while tt and ff_cold ran.

The bench set OTA2's outputs to vdd/2 at the 3.0 V corners beside its CMFB node (note 65), and with the trimmed OTA2 that hint fought the solution. Without it, and with the CMFB node's nodeset kept, the operating point converged, with the outputs at 1.501 V and the CMFB node at 2.072 V, and loop2 at ss_cold read 90.2 deg and 112.8 deg.

A keeper was tried as well: MAK, a 1u/0.45u nmos holding the reset amplifier's tail node ``at`` at AVSS once MAE has opened, since that node floats between four off devices in operation.
With MAK the ss_cold operating point converged by dynamic gmin stepping, but at ff_cold (3.6 V) every stepping failed and the bench ran into its 30-minute time-out in a clean-clone CI.
MAK was taken out again. Without it ff_cold met its rows in about six minutes (97.9 deg and 114.9 deg), and ss_cold converged by source stepping, more slowly (14 minutes with CI beside it), and read 90.2 deg and 112.8 deg.
The floating tail node stays in both OTAs in operation, where it draws no current.
The keepers came back in both OTAs, with one on dm as well, after the loop benches timed out at most corners in a later CI (note 95).
