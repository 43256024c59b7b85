Timestep collapse on the device models' internal nodes
======================================================

With the new clock generator, the comparator keepers and DACEN through RST, a whole-modulator part at zero input (tt, reltol 1e-3, a 4-clock preroll) still stopped with "Timestep too small, trouble with node avdd" at 8.8035 us, 14.45 ns after a CLK rise.
The last accepted steps were 0.25 to 0.35 ns long, while the ninth stage of the phase 1 delay line ramped through the threshold of the NAND that starts phase 1, so the NAND, the PH1 drivers, the switches and the comparators' precharge all moved inside the next step.
The same deck stopped at the same instant with abstol 1e-10 and vntol 1e-5, with gmin 1e-11, with itl4 50 and with reltol 5e-4, and ran through with trtol 3, with chgtol 1e-16 (at twice the time points), with maxord 1, and with cshunt 1e-16.

When the step is cut to 1e-20 s, every node with a capacitor is frozen by its C/h conductance, but the sg13_hv models' internal nodes (the gate, source, drain and bulk-network nodes of the PSP devices) have no capacitance of their own and stay algebraic, so Newton still has to solve them through a fast transition and does not converge.
The earlier slow RC ramps and floating stack nodes (notes 44 and 50) set up the same situation more often.

The simulator options now carry cshunt=1e-16, 0.1 fF from every node to ground, which makes those nodes capacitive.
It is a hundred times less than the smallest junction capacitance on a real node here.
The part that had stopped, and three more at 0.001, 0.003 and -0.002 FS, then ran through at 560 accepted and 163 rejected time points a clock, the same as without it (cshunt 1e-18 had not helped on the first cut).
