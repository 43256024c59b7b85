Brown-out to 1.0 V leaves the bias core running
===============================================

At 1.0 V the constant-gm core keeps 1.1 to 2.1 uA (10 to 19 % of its current) over the corners, so the 1.0 V dip never takes it to the zero-current state and does not test the start-up circuit.
A second brown-out run to 0.3 V was added, where the core current falls to the leakage level.
The core restarts within 0.5 us of AVDD crossing 90 % even with the start-up device open, because nb keeps about 0.3 V through the dip.
A 100 us dip to 0 V and a 1 ms dip to 0.3 V gave 2.3 us and 0.7 us with the start-up device open at tt, so only the runs that ramp AVDD from zero exercise the start-up circuit.
