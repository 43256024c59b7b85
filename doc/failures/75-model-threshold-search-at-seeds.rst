Threshold search at mismatch seeds
==================================

The model bench's first threshold search started each comparator at its ladder value and stepped out by 1, 3, 6 and 10 mV, aiming y2 through Cx2 without knowing its offset in the first run.
At tt it took two to four runs, but at the sign-off's mismatch seeds it took eight runs at seed 1 (496 CPU-seconds for the whole bench) and failed at seed 2, where comparators 7 and 8 never changed their decision out to 28 mV.
At seed 2 y2 sat 16 mV below every aimed level after the release of reset (OTA2's offset through the second integrator's 1/beta of about 17), so the search started far from the thresholds and crept back.
Seed 1 also showed comparators well away from the ladder's values: 41.0 mV against 25 and 88.7 mV against 75 (a bracket of 1.2 mV each).

The bench now reads y2's offset after reset in a run of one decision before the search, and steps out by 1, 3, 7, 15 and 31 mV, at most six runs.
The quantizer bench at two seeds read one wrong decision in 14 at 5 mV from a threshold, so offsets of several millivolts are the comparators' own; the thresholds row judges the nominal circuit only.

That first fix was not enough: at tt, samples 1, 4 and 5 of five failed the same way (comparators 5 to 8, 4 and 6 to 8, and 7 and 8; ``signoff sim ... model --corner tt --samples 5``).
Over the runs of sample 1, y2 followed the aimed levels with a slope within 1 % of the branch gain and residuals under 0.5 mV, but the first aimed run fell short of the ladder's values by 4.6 mV at comparator 1 and by 2.9 mV more at each later clock (25 mV at comparator 8): y2 drifts from clock to clock, so one decision right after reset reads the wrong offset for the later clocks.
The search then stepped out from the short levels, and 31 mV from there did not reach comparator 5, at about 41 mV against the ladder's 25.

The search now reads each clock's offset from a whole run aimed at the ladder's values, counts that run's decisions at the levels y2 really had, goes back to the ladder's value before it steps out, and steps 2, 6, 14, 30 and 62 mV out, with at most nine search runs.

The first cut of that return to the ladder's value came back to it whenever the last level had landed a fraction of a millivolt past it, so at ss_hot samples 3 and 4 comparator 1 (29 mV below the ladder's value) and comparator 6 were tried at the ladder's value again and again until the runs ran out (``signoff sim ... model --corner ss_hot --samples 5``).
A search now goes back to the ladder's value once; the same five seeds then all ran, in 9 or 10 runs, and three of them left one threshold in a bracket of 8.6 to 8.7 mV (the widest), the others within 1.1 mV.
At ss_hot sample 3 the first run landed 44 mV above its aims, and the thresholds found lay up to 44 mV from the ladder's values (comparator 1 at -203 mV against -159, comparator 4 at -44 mV against -23); the quantizer bench's thresholds row judges the nominal circuit, where they lie within 2 mV.
