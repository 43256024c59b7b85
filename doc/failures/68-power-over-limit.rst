Analog power just over 2.0 mW at typical
========================================

The first cut drew 1.66 mW at tt. Since then OTA1's sinks carry its whole tail (note 14), OTA2 carries about 63 uA (note 21) and the comparators have preamplifiers (R2), and the 24-clock probes of the zero part at tt (note 67) read 2.017 mW on Magic's netlist and 2.034 mW on the merged one, both averaged over the 8 clocks after the RST release, against the 2.0 mW row.
noise1 puts OTA1 at 405 to 412 uA over the corners against its 350 uA cell target, which is most of the excess: at 3.3 V the row leaves about 606 uA for the whole modulator.
A 24-clock probe at tt with a 0 V source in each block's AVDD line (fingers merged, average of the 8 clocks after the RST release) gave 615 uA in all: int1 431 uA, int2 77 uA, the quantizer 40 uA, the clock generator 38 uA and the bias cell 29 uA.
The bias cell's two output sinks were full copies of its core device and gave 10.5 uA each at tt, where the OTA benches take 10 uA, so both OTAs ran 5 % above their design current.
The sinks MO1 and MO2 are now 3.8u/4u, which gives 9.9 uA at tt, 10.7 uA at ss_hot, 8.1 uA at ss_cold and 10.8 uA at ff_cold (operating point of the bias cell alone at each corner).
The settle bench fed OTA1 from an ideal 10 uA and VCMI from a source, so it never saw the 8.1 uA of ss_cold; it now takes both from the bias cell, and reads 119.4 ns at ss_cold and 134.2 ns at ss_hot (signoff sim settle, extracted core).
