Cost of the model bench
=======================

One model bench run is asked to cost about 4 CPU-minutes at tt.
The settle bench's way of reading the first integrator (0.1 ns maximum step) took 392 CPU-seconds for its five clocks, and the thresh bench takes about 12 minutes a corner, so neither could be reused as it is.
On the drawn core an iteration of the charges deck costs 13 to 17 ms (14,500 equations), about 3.5 iterations a point and 320 points a clock, so each clock of the first integrator costs about 20 CPU-seconds.
A threshold needs one clock of its own per bisection step, since y2 can sit near one threshold at a time, and a clock of the thresholds deck costs about 3.5 CPU-seconds.

The charges deck clocks five codes (2, 8, 0, 6, 4) into five phases 2, with a 20 ns maximum step and 3 ns points only through the two full-scale settling windows.
With a 10 ns or 20 ns step alone the fitted settling time constant read 8.8 ns and 19 ns against 12.9 ns with the 3 ns points.
The thresholds search stops when every bracket is 1.2 mV wide, four runs at tt.
Removing the quantizer from the charges deck saved 10 % and moved OTA2's fitted time constant from 23 ns to 8 ns, so it stays as y2's load.
Six settling clocks at code 4 ahead of the five codes (note 78) took the charges deck from 110 s to 167 s at tt without mismatch, with other runs on the machine, so each model bench run costs about a minute more.
