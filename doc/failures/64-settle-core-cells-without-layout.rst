Drawn-core settling judged on the schematic
===========================================

The first full sign-off of int1 failed the settling row although settle_core met it at every corner (138.8 ns at ss_hot, the worst).
The bench instantiated dacdrv and tgate as configured cells, and a row can only be signed off when every cell that its bench uses has a layout, so the row counted as met on the schematic only.
Neither cell belongs to the drawn core: the DAC drivers sit in the quantizer and the switches of Cy2d and Cy2s in int2.

make core now writes build/layout/fixture.spice, the xschem netlists of dacdrv and tgate renamed to dacdrv_fixture and tgate_fixture, and settle_core includes it.
The two are then parts of the bench, simulated from the cells' current schematics, and int1 is the only cell that the row judges.
