Drawn-core settling judged on the schematic
===========================================

The first full sign-off of int1 failed the settling row although settle_core met it at every corner (138.8 ns at ss_hot, the worst).
The bench instantiated dacdrv and tgate as configured cells, and a row can only be signed off when every cell that its bench uses has a layout, so the row counted as met on the schematic only.
Neither cell belongs to the drawn core: the DAC drivers sit in the quantizer and the switches of Cy2d and Cy2s in int2.

settle_core now drives the DAC lines from bench sources through 50 ohm with the drivers' timing, as it drives the phases, and writes int2's switches out as kit devices beside the cap_cmim loads.
int1 is then the only cell that the row judges.
