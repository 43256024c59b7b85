Operating point of the loop benches in a loaded CI
==================================================

In the clean-clone CI of the circuit without OTA2's keeper (note 93), loop1 ran into its 30-minute time-out at ss_hot, ss_cold and ff_cold and loop2 at tt, ss_hot and ss_cold.
Only loop1 at tt (18.7 minutes) and loop2 at ff_cold finished.
Up to 16 simulations shared the 8 cores at the time, because whole-modulator parts and a block bench ran beside CI.

Each loop bench holds two copies of int1, int2 and the quantizer, and every analysis in ngspice solves its operating point afresh from the devices' initial guesses.
loop1 solved it five times (one op and four AC analyses) and loop2 three times.
Where the direct Newton iteration failed, dynamic gmin stepping followed, then true gmin stepping, source stepping and the transient operating point, each of them minutes long.

We timed the operating point alone on the CI's own decks.

================================================ ============================= =============================
Deck (operating point only)                      loop2 at tt                   loop1 at ss_hot
================================================ ============================= =============================
as in CI                                         dynamic gmin failed           dynamic gmin failed
itl1 = 1000                                      stopped in dynamic gmin       dynamic gmin, 232 s
nodesets on at, dm, da and te of every OTA       --                            source stepping failed
keepers on at and dm in both OTAs                dynamic gmin, 134 s           dynamic gmin, 84 s
keepers in OTA2 only, da nodeset                 stopped in dynamic gmin       dynamic gmin, 67 s
================================================ ============================= =============================

Runs marked stopped were ended after about four minutes, once a better variant had converged. With the keepers in OTA2 only, loop2 at ss_cold and ff_cold failed dynamic gmin stepping again.
With the keepers in both OTAs the operating point converged at every corner of both benches, loop1 in 79 to 353 s and loop2 at ss_cold and ff_cold by source stepping (212 and 286 s).
With a nodeset on each reset amplifier's output ``da`` as well, loop2 at ss_cold and ff_cold converged by dynamic gmin stepping in 125 and 104 s.

The reset amplifier's tail node ``at`` and its mirror node ``dm`` float between off devices once RST is low, and settle at a few millivolts through leakage alone (3 to 5 mV at tt).
MAK and MDK, 1u/0.45u nmos gated by RSTB, now hold both at AVSS in operation, in OTA1 (drawn, in the int1 core's nmos row with MNA and MNB) and in OTA2.
They are off in reset, so the reset amplifier works as before.
``da`` is not tied, since a pull-up there would meet the CMFB node through MS10 for the length of the release edge.
The loop benches set it by nodeset instead.

Two changes to the benches save operating points.
The separate op is gone, and the supply current is read from the operating point that the first AC analysis keeps (``option keepopinfo``), so loop1 solves four and loop2 two.
Joining loop1's differential and CMFB injections in one analysis, as loop2 does, was tried as well, but at tt it moved the phase-2 margin from 89.0 deg to 66.2 deg, because the drawn core is not exactly symmetric and the CMFB injection leaks into the differential loop.
loop1 keeps them apart.

In the clean-clone CI of commit 7d79b16, with nothing else on the machine, both loop benches met their rows at the four corners, loop1 at ss_cold and loop2 at ss_cold after source stepping.

Drawing MAK and MDK into OTA1 added two tracks to the channel of the core's nmos row 6, and every row above it moved up by 1.8 um.
The first layout then failed LVS with vgp and vgn each split in two, because the Metal4 join from the array to OTA1's inp trunk stopped at a fixed height that now lay below the trunk.
The join now runs 2 um higher. Moving the whole OTA down instead shorted VCMI to AVSS at the switch row below it.
