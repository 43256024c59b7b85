First integrator settling restored
==================================

The settle bench read 269 to 313 ns because the second integrator's virtual ground was still moving 100 to 200 ns into phase 2 and pulled y1 through Cy2d (see 13).
To hold vg2 still enough by 130 ns, ota2 would need about 8 MHz of loop bandwidth in place of 4.6 MHz, so roughly a 70 uA tail and 140 uA in the cell, which the 2.0 mW power row cannot carry beside ota1.

Cy2d's vg2 plate is now connected through a transmission gate only while PH1D is high.
In phase 2 y1 sees Cy2d only in series with the small floating plate, and Cy2d delivers its charge, Cy2d (y1[n] - y1[n-1]), when the switch closes at the start of phase 1.
y2 then settles in phase 1, before the decision at the fall of PH1, to the same value as with the unswitched Cy2d (see 22 for the timing of the switch).

With Cy2d switched and the old ota1, settle read 157 ns at ss_hot, a single exponential with a 21 ns time constant.
The rest was the switch resistance of note 11: the top-plate switch carries the 16 pF of Cs and the DAC, so it became three transmission gates in parallel and the bottom-plate short two, which gave 124 ns at ss_hot.
ota1 then lost gm to the sinks that carry the whole tail (see 14), and settle read 144 ns, and 141 ns with a fourth top-plate switch.
More ota1 current would not fit the power row.
At tt the supply current grows by about 70 uA in ota1 and 14 uA in ota2 (loop1 and loop2 with a 10 uA bias), so the modulator's 503 uA become about 590 uA with the bias cell's 10.5 uA, or about 1.95 mW at 3.3 V.
