Whole-modulator run far over its CPU budget
===========================================

The plan allowed 6 CPU-minutes for 256 clocks of the whole modulator at tt, from 180 time points a clock at 12 us per device and time point.
The first runs took 23 to 29 CPU-seconds a clock (modulator bench deck at tt, 14 to 296.5 clocks), about 20 times the budget.
A clock takes 1,250 to 1,470 time points, most of them within 40 ns after a CLK edge, where the clock generator, the comparators, the DAC drivers and the switches all move, and each point costs about 19 ms for 704 MOS devices, more than half of it in the PSP model.
The ladder (from 264 resistors to 24) and the DAC driver (from 38 devices to 18) were cut on the way, and KLU is used for the long decks, which was not enough.
The modulator and cmshift benches were therefore kept outside the sign-off run at first; note 51 has the rework and the CPU record in the design review the figures since.
