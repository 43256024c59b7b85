DAC bottom plates without a common mode after reset
===================================================

A short whole-modulator run at +0.8 FS (tt, 4-clock preroll) read codes of 8 for the first eight clocks after the release of RST, and y1 rose by 37.4 mV in the first phase 2, where u1 should move by 0.8 - 0.75 = 0.05 FS (2.5 mV).
The DAC driver was held off through RST, so the units' bottom plates were only shorted in pairs in phase 1 and floated near 0.1 V, where the operating point and rshunt leave them.
The first phase 2 after the release then stepped all sixteen plates by about 1.2 V of common mode, which pushed the virtual grounds up by about 0.4 V and spoiled the first charge transfer, and the loop overloaded for several clocks.
The drawn core showed the same thing as a virtual-ground common mode near 1.65 V after reset.

DACEN now follows PH2D through RST as well.
CMP holds every comparator in precharge through RST, so the latches keep one state and the DAC units are driven to the references in each phase 2 of the preroll, while Ci1 is shorted and takes no charge.
At the release the plates sit at the references' common mode, and the first transfer moves only the differential charge.
