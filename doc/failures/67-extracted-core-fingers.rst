Whole modulator three times slower on the drawn core
====================================================

With the drawn first integrator in place of its schematic, the whole-modulator parts of ``make typ`` and ``make corners`` had used 80 to 95 CPU-minutes each at tt, ss_hot and ss_cold without finishing, against about 40 expected from the CPU record, and were stopped.
A 24-clock probe of the zero part at tt (the bench's deck cut to 8 clocks after the 16-clock preroll, ngspice's rusage, ten runs sharing the eight cores) took 543 accepted and 152 rejected points a clock at 3.35 iterations a point, as before, but 12.9 ms an iteration: 30 CPU-seconds a clock.

Magic writes each finger of a drawn device as its own instance, so the extracted core held 1,202 PSP devices, where the schematic of the whole modulator holds 704; the input pair alone is 260 fingers a side.
Fingers that share their four nets, W, L and junction sizes are one device with a multiplier, so ``scripts/merge_parallel.py`` writes the extraction again with each such group as one instance with m set to its count (source and drain put in one order first), and every capacitor and resistor unchanged: 210 devices.
The sign-off simulates that netlist (``extracted`` of the int1 cell in the sign-off configuration); LVS and the drawn core's own sign-off still use Magic's netlist.

The same probe on the merged netlist (three runs on the machine) took 551 accepted and 160 rejected points a clock, 3.40 iterations a point and 3.17 ms an iteration: 7.7 CPU-seconds a clock, plus about 3 CPU-minutes for the operating point.
settle at tt read 98.2 ns on it, against 100.3 ns on Magic's netlist before the bias cell's gate-line capacitors (note 66).
