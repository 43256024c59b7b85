Loop benches without an operating point at the slow corners
===========================================================

With the drawn first integrator in place of its schematic (the extracted core, capacitance only), loop1 stopped at ss_hot and loop2 at ss_hot and ss_cold before the AC analysis: the operating point failed through gmin stepping and source stepping alike.
Both benches share the fixture of benches/loops.spice, two whole integrator pairs whose CMFB loops are closed and whose differential loops are broken in the bench, so the operating point has to find four CMFB loops and the bias at once.
From the all-zero start of gmin stepping, the integrator outputs, the virtual grounds and OTA2's CMFB node start far from their levels, and at ss the slow devices leave Newton in a state where the CMFB of OTA2 pins at a rail.

The fixture now gives nodesets for those nodes: the first integrator's outputs and virtual grounds at 1.2 V (VCMI), the second integrator's outputs at AVDD/2 and OTA2's CMFB node about 0.86 V below AVDD, its level at tt.
A nodeset only seeds the first iterations and does not hold the node, so the operating point that is found is the circuit's own.
With them the ss_hot operating point of loop1 converged in about 54 s (a direct ngspice run of the deck from signoff's header), and both loop benches ran at every corner (figures in the design review).

The nodesets for OTA2's outputs and CMFB node then made loop2's operating point fail at tt (gmin, source stepping and the transient start in the sign-off run of a clean clone), while loop1 and loop2 converged at tt, ss_cold and ff_cold without them and loop2 at ss_hot did not (direct ngspice runs of the sign-off's decks).
Those two nodesets now apply only at the 3.0 V corners (an ``.if`` on vdd in the fixture); the outputs and virtual grounds of the first integrator keep theirs at every corner.
The fixture's operating point is fragile: note 67 has another case.
