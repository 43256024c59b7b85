Switched-capacitor CMFB alone in reset
======================================

The bias cell's reset divider was removed, and the first try at keeping the CMFB running in reset was the least circuit: MS9 shorts each OTA's outputs together, Ci1 and Ci2 are shorted as before, and the switched-capacitor CMFB keeps switching with the clocks.
In the settle bench at tt (schematic, two clocks of reset from the operating point) y1's common mode read 2.55 V at the end of the reset against a VCMI of 1.27 V, and still 2.08 V two and a half clocks after the release, with VCMI pulled to 1.32 V.

The cause is the CMFB node, which has no DC path while the capacitors hold the loop's state.
The operating point puts it wherever the shunt conductances leave it, the outputs go near the top of their range, and the refresh capacitors (a third of the sense capacitance) take it back by only a third of the error a clock.
While the outputs sit away from VCMI, Cs and the DAC units carry their difference into VCMI in every phase 1, because Ci1's short puts the virtual grounds on the outputs.

Each OTA now has a small reset amplifier, enabled only while RST is high, which compares the outputs' mean with vcm and drives the CMFB node through MS10, so the reset state is a DC state at the common-mode target.
The same bench then read y1's common mode at 1.216 V and VCMI at 1.201 V at the end of the reset, and 1.150 V and 1.193 V at the step (signoff sim signoff/modulator.toml settle --corner tt, extracted core).
