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
