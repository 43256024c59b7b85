Bias core leaves its zero state slowly on its own
=================================================

With the start-up device opened, the constant-gm core still came up, 146 us after a 1 us AVDD ramp at tt, 24 us at ss_hot, 84 us at ff_cold, and only at the end of the 1 ms run at ss_cold (startup bench, schematic).
At picoampere currents all devices are in weak inversion and the 18 kohm resistor drops only microvolts, so the loop gain of the core is the mirror ratio K = 4 and the zero state is unstable.
The ramp leaves nb at a few hundred millivolts through the gate capacitances, and the current then grows from tens of picoamperes with a time constant of tens of microseconds.
A weak hold device (0.5u/20u from nb to avss, gated by the start-up node) was tried to make the zero state definite, and removed again, because it only fought the start-up device and served no purpose in the working cell.
The working cell starts within 0.2 us of the supply crossing 90 % at every corner, so the slow self-start is harmless.
With the start-up opened, the startup row still fails at tt, ss_cold and ff_cold, and the note on the open start-up at ss_hot gives the figures with the real OTA loads.
