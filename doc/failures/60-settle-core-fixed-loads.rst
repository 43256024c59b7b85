Drawn-core settling bench with fixed loads on y1
================================================

The first settle_core put Cy2d (1 pF) and Cy2s (500 fF) on each side of y1 as cap_cmim to ground.
On the schematic it read 118.8 ns at tt and 164.5 ns at ss_hot, against 100 ns and 139 ns in the settle bench.
In int2 neither branch loads y1 in phase 2: Cy2s samples y1 through a switch closed in PH1D, and Cy2d reaches vg2 only while PH1D is high (see 17), so in phase 2 y1 sees Cy2d only in series with a floating plate.
The fixed caps put 1.5 pF per side on y1 through the whole integration phase, which the modulator never does.

settle_core now draws both branches as int2 does, with int2's unit capacitors and transmission gates, and with the two virtual grounds and vmid held at 1.2 V through 1 kohm.
On the schematic it then reads 98.6 ns at tt and 136.8 ns at ss_hot.
