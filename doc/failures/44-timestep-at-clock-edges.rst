Timestep too small at the clock edges
=====================================

Every bench that ran the clock generator together with the comparators stopped with "Timestep too small, trouble with node avdd" about 10.8 ns after a rise of CLK, where the delayed copy of PH2D crosses its inverter threshold and PH1 is about to rise.
The run got through when the comparator clock came from a source, when the four precharge devices were removed, or with a smaller timestep, and stopped at the same edge with a 10 pF AVDD decoupling capacitor, with a 1 mohm supply, with KLU, with more iterations per time point and with ideal resistors in the delay lines.
The cause inside the device models was not found.
The truncation-error tolerance trtol = 5 in place of the default 7 got the tt, ss_hot and ff_cold runs through but not ss_cold, where the second-integrator bench stopped at its first edge.
With trtol = 3 every such bench ran at every corner, at the cost of about 25 % more time points, and it is now part of the simulator options of every bench.
