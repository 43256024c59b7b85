Quantizer thresholds move with the comparators' kickback
========================================================

Alone, a comparator with its reference pair at +-87.5 mV about 1.65 V switches between 174 and 176 mV (tt, transient, one decision every 100 ns).
In the quantizer bench the same comparator still read high 5 mV below its +175 mV threshold at tt, and at ff_cold comparator 4 still read high 27 mV below its threshold (-25 mV scaled to 3.6 V).
The bench counts 2 of 14 decisions wrong at tt, 3 at ss_hot, 2 at ss_cold and 2 at ff_cold, all of them in the cases a tenth of an LSB (5 mV) from a threshold.
The taps see the ladder's 41 kohm, and each carries the gates of two reference devices, so the fall of xp and xn at the start of a decision pulls the tap pair down in common mode (by 60 mV even with the 1 pF tap capacitors tried below), while y2 comes from a low impedance and does not move.
The reference pair then has less overdrive than the signal pair, and its share of the decision shrinks.
A 1 pF capacitor from each tap to AVSS was tried and made it worse (6 of 14 wrong at tt), because the taps then sat 14 mV above the ladder's own centre on average.
The first cut keeps the bare ladder, and the threshold error stays open until the quantizer is reworked (a lower-impedance ladder, or a preamplifier ahead of the latch).
The decision time is therefore measured a whole LSB from the threshold, where it is 0.66 to 1.2 ns over the corners.

Fix: each comparator now has a preamplifier ahead of its latch, with one y2 line and one tap on each of its pairs, so the latch's kick no longer reaches the taps.
The quant bench counts no wrong decision at any corner, and the thresh bench, with the second integrator driving y2, reads a worst threshold error of 0.55 mV at tt, 1.98 at ss_hot, 0.76 at ss_cold and 1.61 at ff_cold against 5 mV (``signoff sim``, schematic).
