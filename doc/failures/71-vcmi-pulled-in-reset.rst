VCMI pulled down in reset
=========================

In reset each OTA's outputs are shorted to its common-mode input and its CMFB node to its own bias, so the OTA drives its output common mode against the reset switches.
For OTA1 that input is VCMI, the bias cell's divider with its 10 pF: the operating point of the model's charges deck in reset (drawn core, nominal tt) has VCMI at 0.91 V against 1.20 V, and y1's common mode with it.
After a release from that state y1's common mode read 0.88 V at the first decision and came back to 1.20 V over five clocks; in a run with two clocks of reset it read 1.12 V at the first decision after the release and was still rising (1.17 V) twenty clocks later.
Every modulator run after RST therefore starts with VCMI recovering, which the 16-clock preroll does not remove, since VCMI sags during the preroll itself.

Even from a held VCMI, y1's common mode moves by about 150 mV in the five clocks after the release (1.20 V to 1.31 to 1.35 V at tt), where the switched-capacitor CMFB settles towards its own balance.
Through the drawn core's asymmetry that moves u1 by about 0.06 a volt of common mode (charges fit at tt), 0.2 % FS a clock while it lasts.
The model bench holds VCMI and the ladder centre at their levels for the operating point (``.ic``) and fits the common mode's change beside the charge packets.
The pull is a DC current, not a clocking effect.
A 16-clock reset at ss_cold (drawn core, fingers merged) with a zero-volt source in each of int1's VCMI lines read 3.4 to 3.5 uA into the switches that hold OTA1's outputs, nothing into its CMFB refresh switches, and under 0.1 uA into the sampling switches once the first clocks had passed.
That is OTA1's common-mode current error with its CMFB node held at its bias, and through the divider's 116 kohm it put VCMI at 0.686 V against 1.091 V.
After the release VCMI recovered over about 25 clocks.

Removing the reset switches on OTA1's outputs and CMFB node leaves that node with no DC path, which is the fault the reset hold was added for: with them taken out of the extracted netlist, a run at ss_cold from the operating point in reset had y1's common mode at 2.19 V at the start and still 90 mV from its running level when the 16 clocks ended.

The reset hold therefore stays, and the bias cell now has a second divider on VCMI with the same tap and a fiftieth of the resistance, switched in while RST is high.
Its 2.2 kohm source turns the 3.5 uA into about 8 mV.
At ss_cold VCMI then sat at 1.088 V at the operating point and 1.070 V at the end of the 16 clocks, and came within 5 mV of its running level (1.086 to 1.089 V) in about 8 clocks after the release.
The divider draws about 330 uA at tt (275 to 400 uA over the corners, operating point of the bias cell alone), only while RST is high.
These ss_cold figures are from the divider's first switch sizes (32u and 20u), whose tap sat 9.5 mV low at ss_cold; the drawn sizes (64u and 28u) leave it within 2.2 mV over the corners.

The preroll check also started its run from an operating point without reset, which put y1 at a rail and is the state the reset hold exists to avoid.
Its direct part now takes the operating point in reset, as every other part does, and is released one clock later, on the rise of CLK that ends its first clock, so it differs from the reset part only by 15 clocked reset clocks.
