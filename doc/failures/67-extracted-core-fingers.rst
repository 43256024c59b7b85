Whole modulator three times slower on the drawn core
====================================================

With the drawn first integrator in place of its schematic, the whole-modulator parts of ``make typ`` and ``make corners`` had used 80 to 95 CPU-minutes each at tt, ss_hot and ss_cold without finishing, against about 40 expected from the CPU record, and were stopped.
A 24-clock probe of the zero part at tt (the bench's deck cut to 8 clocks after the 16-clock preroll, ngspice's rusage, ten runs sharing the eight cores) took 543 accepted and 152 rejected points a clock at 3.35 iterations a point, as before, but 12.9 ms an iteration: 30 CPU-seconds a clock.

Magic writes each finger of a drawn device as its own instance, so the extracted core held 1,202 PSP devices, where the schematic of the whole modulator holds 704; the input pair alone is 260 fingers a side.
Fingers in parallel are one device, so a script wrote the extraction again with the fingers that share their four nets, W and L joined, and every capacitor and resistor unchanged, for the sign-off to simulate (``extracted`` of the int1 cell).

With each group as one instance and a multiplier (m, 210 devices), a 24-clock probe of the zero part at tt (three runs on the machine) took 551 accepted and 160 rejected points a clock, 3.40 iterations a point and 3.17 ms an iteration: 7.7 CPU-seconds a clock, plus about 3 CPU-minutes for the operating point; settle read 98.2 ns at tt on it.
But the loop1 operating point at tt then failed (gmin and source stepping).
A multiplier keeps the mismatch right for fingers on the same four nets: the kit draws the threshold and mobility mismatch once an instance and divides its sigma by the square root of m W L, which is the spread of the sum of m independent fingers.
With the fingers' widths and junctions added up into devices of as many fingers (ng) it failed the same way, whether as whole devices (141), devices of up to 10 fingers or of up to 26; merging only the input pair was enough to fail it at tt, merging everything else was not.
With up to 26 fingers a device it converged at tt and ss_cold but not at ss_hot and ff_cold, and nodesets for OTA1's internal nodes from Magic's netlist's operating point did not rescue it.

So the block benches (loop1, loop2, settle, psrr1 and the rest) simulate Magic's netlist as it is, on which they converge at every corner.
The whole-modulator benches (modulator, cmshift, preroll) merge the fingers themselves: scripts/parts.py writes the sign-off's netlist again with each group of parallel fingers of one cell as one device with m (1,524 fingers as 529 devices, with every extracted capacitor kept) and simulates that.
Their operating point starts from the bias and converges on it, and a clock costs about a quarter of Magic's netlist (CPU record in the design review).
Open: why the loop fixture's operating point fails when the input pair is one device or a few, while the schematic's single 260-finger pair converges.
