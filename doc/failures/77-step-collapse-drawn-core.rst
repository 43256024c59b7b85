Time step collapse in the +0.8 FS part on the drawn core
========================================================

The three tt parts of ``make typ`` on the drawn first integrator (fingers merged, reltol 1e-3) ran side by side.
The zero and -0.8 FS parts finished, but the +0.8 FS part stopped at 173.843 us ("timestep too small", 1.25e-20 s, trouble with node avdd), which is clock 178 of its 272 and about 10 ns after a rise of CLK.
That is the place and the form of the collapse that notes 50 and 53 traced to the clock generator and the comparators coupled through CMP and AVDD, and that no longer showed on the schematic core.
The part had run 178 clocks cleanly, and its figures up to the stop (1.936 mW, a 44.0 mV y1 peak) agree with the other two parts.

The +0.8 FS part at ss_hot (``make corners``) stopped the same way at 254.904 us, clock 261 of 272 and again about 10 ns after a rise of CLK, while its zero part finished.
So the collapse follows the +0.8 FS input on the drawn core, where the codes toggle most between 6 and 8.

Not fixed. Each try costs over an hour of a part, so it was not chased further here: the run is deterministic, so the same deck stops at the same point again.
Until it is found, main_tt has only the zero and -0.8 FS parts at tt, and the sign-off run holds no whole-modulator part.

After the bias cell gained its reset divider (note 71) the collapse came sooner: at tt the zero part stopped at 34.194 us (clock 35) and the +0.8 FS part at 106.46 us (clock 109), again about 14 ns after a rise of CLK, and the zero part rerun with reltol 9e-4 stopped at 16.616 us (clock 17).
A rerun of the zero part that kept every node from 33.9 us (the step is the same, so it stopped at the same instant) shows where it happens.
In the last 1.2 ps before the stop, three stages at the end of the clock generator's phase-2 delay line (q2_7, q2_8 and q2_9) each moved by about a volt, and G1, the NAND that starts phase 1, was falling, while the phase-1 node m1 stood 8 mV above AVDD.
Those stages load 12.2 um cap_cmim capacitors through 2u/1u inverters and cannot move that fast, so those last points are not a physical motion but the solver losing the solution. The collapse sits where the last stage of the phase-2 line hands over to phase 1 and PH1's drivers, the CMFB switches and the comparators' precharge all start at once.
That is the place to change next, for example a stage with real capacitance between the end of the line and G1, or G1's set devices.
