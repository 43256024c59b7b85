Operating point failed on floating switch nodes
===============================================

The quantizer bench with the clock generator and a DAC driver failed at its first time point ("Transient op failed"), while each block alone converged.
Switched-capacitor nodes behind open switches (the DAC bottom plates, the stacked gate nodes, the tgate loads) have no DC path, and gmin stepping could not settle them.
The simulator option rshunt=1e10 now puts 10 Gohm from every node to ground in every bench.
That leaks 0.1 nA from a 1.2 V node, which moves the charge on Ci1 by 0.1 fC in a clock, far below the 8 fC that 1 uV would take.
