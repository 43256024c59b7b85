Analog power just over 2.0 mW at typical
========================================

The first cut drew 1.66 mW at tt. Since then OTA1's sinks carry its whole tail (note 14), OTA2 carries about 63 uA (note 21) and the comparators have preamplifiers (R2), and the 24-clock probes of the zero part at tt (note 67) read 2.017 mW on Magic's netlist and 2.034 mW on the merged one, both averaged over the 8 clocks after the RST release, against the 2.0 mW row.
noise1 puts OTA1 at 405 to 412 uA over the corners against its 350 uA cell target, which is most of the excess: at 3.3 V the row leaves about 606 uA for the whole modulator.
Not fixed yet. The candidates are OTA1's output branches, whose share was set when its sinks were raised to the tail, and the 7 uA of the VCMI divider in the bias cell; either changes the settling and stability figures, which have to be run again at every corner.
