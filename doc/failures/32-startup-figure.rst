Start-up figure blind to a late or partial restart
==================================================

The startup bench took the bias current's first 90 % crossing and subtracted the time at which AVDD first reached 90 %.
In the brown-out run the bias was already running before the dip, so the figure came out negative and read 0 us.
A bias that needed hundreds of microseconds to restart after the dip, or one that ended at 55 % of its current, would have passed.
The bench now measures from the last rise of AVDD through 0.9 vdd to the first sample after which both output currents stay within 10 % of the running .op value (start-up forced by .nodeset).
A current still outside that band at the end of a run prints the run length, which fails.
The figure is rounded up to 0.1 us because the time step is 50 ns.
