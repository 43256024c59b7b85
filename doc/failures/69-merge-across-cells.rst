Finger merge joined devices of different cells
==============================================

The first finger merge of the whole modulator's netlist grouped every MOS line by its nets, model and sizes alone.
In a netlist of several subcircuits the local net names repeat, so OTA2's bias diode (``ibias ibias avdd avdd``, 8u/4u) was taken as a second finger of OTA1's and dropped from OTA2, along with 22 other devices.
A 24-clock probe at tt then read 3.95 mW: with no diode on its ``ibias`` port, the bias cell pulled ib2 to AVSS and OTA2 drew 656 uA.
The supply current of each block, measured through a 0 V source in its AVDD line, showed where it went.

The merge now groups fingers only within one subcircuit (1,524 fingers as 529 devices, where the faulty merge gave 506), and a test case holds two cells with the same local nets.
