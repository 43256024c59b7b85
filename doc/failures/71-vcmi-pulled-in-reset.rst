VCMI pulled down in reset
=========================

In reset each OTA's outputs are shorted to its common-mode input and its CMFB node to its own bias, so the OTA drives its output common mode against the reset switches.
For OTA1 that input is VCMI, the bias cell's divider with its 10 pF: the operating point of the model's charges deck in reset (drawn core, nominal tt) has VCMI at 0.91 V against 1.20 V, and y1's common mode with it.
After a release from that state y1's common mode read 0.88 V at the first decision and came back to 1.20 V over five clocks; in a run with two clocks of reset it read 1.12 V at the first decision after the release and was still rising (1.17 V) twenty clocks later.
Every modulator run after RST therefore starts with VCMI recovering, which the 16-clock preroll does not remove, since VCMI sags during the preroll itself.

Even from a held VCMI, y1's common mode moves by about 150 mV in the five clocks after the release (1.20 V to 1.31 to 1.35 V at tt), where the switched-capacitor CMFB settles towards its own balance.
Through the drawn core's asymmetry that moves u1 by about 0.06 a volt of common mode (charges fit at tt), 0.2 % FS a clock while it lasts.
The model bench holds VCMI and the ladder centre at their levels for the operating point (``.ic``) and fits the common mode's change beside the charge packets.
The circuit is unchanged: the reset switches on the OTA outputs, or their target, would have to change so that reset leaves VCMI and the CMFB at their running levels.
